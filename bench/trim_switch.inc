* TRIM CODE CHANGE
* code until t_code, then code_next with a 100 ns edge.
vtrim3 trim3_src 0 pwl(0 {1.8 * (floor(code / 8))} {t_code} {1.8 * (floor(code / 8))} {t_code + 100n} {1.8 * (floor(code_next / 8))})
vtrim2 trim2_src 0 pwl(0 {1.8 * (floor(code / 4) - 2 * floor(code / 8))} {t_code} {1.8 * (floor(code / 4) - 2 * floor(code / 8))} {t_code + 100n} {1.8 * (floor(code_next / 4) - 2 * floor(code_next / 8))})
vtrim1 trim1_src 0 pwl(0 {1.8 * (floor(code / 2) - 2 * floor(code / 4))} {t_code} {1.8 * (floor(code / 2) - 2 * floor(code / 4))} {t_code + 100n} {1.8 * (floor(code_next / 2) - 2 * floor(code_next / 4))})
vtrim0 trim0_src 0 pwl(0 {1.8 * (code - 2 * floor(code / 2))} {t_code} {1.8 * (code - 2 * floor(code / 2))} {t_code + 100n} {1.8 * (code_next - 2 * floor(code_next / 2))})

* TRIM CODE
vtrim3 trim3_src 0 {1.8 * floor(code / 8)}
vtrim2 trim2_src 0 {1.8 * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_src 0 {1.8 * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_src 0 {1.8 * (code - 2 * floor(code / 2))}

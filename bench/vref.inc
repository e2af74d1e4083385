* REFERENCE
* min(vout_peak/2, 0.90 V) through 10 kOhm and 5 pF, with vout_peak the highest vout so far.
bref_peak 0 ref_peak i = 1e-2*max(v(vout)-v(ref_peak), 0)
cref_peak ref_peak 0 100p
bref_half ref_src 0 v = min(v(ref_peak)/2, 0.9)
rref ref_src vref 10k
cref vref 0 5p

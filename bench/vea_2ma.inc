* VEA AT 2 MA
* The level of vea that holds 2 mA, read off scratch runs of the regulate deck at ss_cold
* (2.4 V), tt (2.85 V) and ff_hot (3.3 V), and interpolated in amplitude. It is only a preset: a
* corner or amplitude between these settles from it within the first 20 us.
.param vea_pre = {amp <= 2.85 ? 0.680 + (0.638 - 0.680) * (amp - 2.40) / 0.45 : 0.638 + (0.580 - 0.638) * (amp - 2.85) / 0.45}

* VEA AT 2 MA
* The level of vea that holds 2 mA, read off scratch runs of the regulate deck at ss_cold
* (2.4 V), tt (2.85 V) and ff_hot (3.3 V), and interpolated in amplitude. It is only a preset,
* and it does not know the process: at 2.4 V, tt and ff_hot need less, and the output keeps a
* tail of 10 mV or more for 25 us and longer (doc/design_notes.rst, linestep).
.param vea_pre = {amp <= 2.85 ? 0.680 + (0.638 - 0.680) * (amp - 2.40) / 0.45 : 0.638 + (0.580 - 0.638) * (amp - 2.85) / 0.45}

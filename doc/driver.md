# Control driver

The driver turns the 1.2 V logic input into the switch's complementary controls, ctl high to block and ctl_b high to pass. Its 3.3 V side cannot simply run from vdd. With ctl at vdd the switch's M1 sees vdd plus about 0.15 V of RF from gate to drain in the block state, and every driver device that sees the full supply is over the 3.3 V rating of the SG13G2 Process Specification (Rev. 1.2, sections 2.4 to 2.6) at the 3.63 V corners. We tried four supply forms on the schematic, each driving the switch's schematic from the sizing study at every locked corner, and chose the drop form. It meets every figure at the seven locked corners but not at 3.63 V above -40 C, where the locked corners never put the top supply (see Open points).

## Circuit of the chosen form

The whole 3.3 V side runs on an internal rail vr, one hv pmos diode below vdd.

| part | devices | sizes (um) |
|---|---|---|
| rail diode Mpd | sg13_hv_pmos, gate and drain on vr, well on vdd | 20 / 1, 2 fingers |
| bleeder Mnl | sg13_hv_nmos, gate on vddl, vr to vss | 0.3 / 200, as 10 devices of 20 um in series |
| reservoir Cr | 12 cap_cmim plates, vr to vss | 74.48 x 74.48, 100 pF |
| input stage on vddl | sg13_lv inverters inb = not in, inn = not in, ind = not inn | nmos 0.5, pmos 1, fast L 0.13, weak L 1 |
| pull-downs Mn1, Mn2 | sg13_hv_nmos, gates ind and inb | 3 / 0.6 |
| cross-coupled pair Mp1, Mp2 | sg13_hv_pmos on vr | 0.3 / 0.6 |
| ctl buffer from x2, ctl_b buffer from x1 | two sg13_hv inverters each, on vr | 1 and 2 / 0.6, then 10 and 20 / 0.6 |

The diode drops 0.5 to 0.55 V at the cold 3.63 V corners, where its threshold is highest, so ctl stays at 3.09 V or below there, and only 0.2 to 0.3 V at 125 C, where vdd is 2.97 V and isolation needs gate drive. The bleeder keeps the diode biased with tens of nA. The reservoir supplies the edge charge of the three gate bypasses and the ctl_b bypass, about 13 to 20 pC, and the diode refills it. Because the rail only follows vdd through a diode, it can never rest at vdd after power-up, which was the hazard of a pass device that only sources current.

The input stage is skewed so that each pull-down's gate rises fast and falls slowly. The pull-down that turns on then holds its node before the other lets go. With both gates driven straight from the input, the node being released floated for a moment and the pair's gate capacitance pulled it 0.3 V below vss, which put 3.4 to 3.9 V across the pair and the first buffer stage at ff_cold and sf_cold. All hv devices are 0.6 um long or longer, the length for which the process specification rates 3.3 V.

The pull-down margin is shown by a DC sweep of the input at every corner (trip columns below). At sf_cold, the corner of slow nmos at 1.08 V of gate drive against fast pmos, ctl switches at 0.56 V of input rising and falling, about half the logic swing below vddl.

## Forms tried

| form | 3.3 V side | result |
|---|---|---|
| diode | on vdd; an hv pmos diode of 20 um in ctl's pull-up, bleeder on ctl | ctl level right, but the pair, the ctl_b buffer and ctl's first stage see up to 3.9 V at the 3.63 V corners, and the switch's M1 reaches 3.32 V at sf_cold |
| rail | on vr from an hv pmos pass device, a weak-inversion five-transistor amplifier against a reference one pmos diode below vdd, 0.5 pF compensation, bleeder, 100 pF reservoir; the pass gate rests at vdd until the amplifier pulls it down | every device within 3.3 V at the corners, but the rail rests at 3.63 V for 2 to 16 us after power-up while the amplifier starts, and the bias currents draw 77 to 347 nA |
| drop | on vr one pmos diode below vdd, bleeder, reservoir | chosen: every figure met at the locked corners |
| split | ctl as in drop; ctl_b pulled up from vdd itself through a cascoded stack (pull-up gate swinging down to a floor four pmos diodes below vdd, cascodes on the floor and on vr), so ctl_b stays at vdd | every figure met at the locked corners, with ctl_b at vdd and so a larger conduction margin at ff_hot, at the cost of 17 more devices and a second bleeder |

The drop and split forms are our own. We chose drop over split because both meet every figure at the corners, and the split form's only gain, ctl_b at vdd instead of 0.6 to 0.7 V below it, is not needed: the conduction margin and the forward bias of the off devices at ff_hot and ss_cold stay inside their limits with the lower line bias on the schematic. On make pex's netlist the forward bias at ff_hot with 12 dBm held goes beyond 0.3 V. The drop form has 20 devices, counting the bleeder once, which keeps the layout of the next step small.

## Figures

All figures below come from one run of `make driver-study` (sizing/driver.py) on the schematic of the driver written from designs/lshift.sizes and the switch's kit-device schematic from the sizing study (sizing/switch.py, with the isolation-well estimates and 1 ohm straps). The run on 2026-12-23 took 28 minutes on 8 cores. The columns are:

- ctl and ctl_b at their high levels, the rail in both states, and the current the switch draws from ctl_b in the pass state (the divider and the off devices' leakage), at the operating point;
- isolation and loss, the worst over 5.15 to 5.85 GHz with the driver's own levels;
- the driver's static current alone, outputs unloaded, vdd plus vddl, input low and high;
- the input levels at which ctl crosses half its high level, rising and falling;
- the largest |Vgs|, |Vgd| or |Vds| of any switch device and of any driver device at 12 dBm, over the settled pass and block states (5.8 GHz) and both edges (5.5 GHz), with the device, the pair and the run where it occurs;
- the largest Vds of a switch device while its drain current exceeds 1 % of its largest value in the edge runs;
- the conduction margin (threshold less the largest Vgd or Vgs of an off device) and the forward bias of the drain junctions, in the pass state at 12 dBm;
- t_pass and t_block from the logic edge to 90 % of the envelope's change with a 5.5 GHz carrier at 12 dBm, measured by the switching bench's own code (benches/switching_figures.py), and the largest port step;
- power-up with vdd ramped to 3.63 V in 1 us in the block state at each corner's process and temperature: peaks over 20 us, time above 3.2 V in that run, and the operating point at 3.63 V where the rail comes to rest on its bleeder.

### Drop form (chosen)

Device gate area 125.9 um2, capacitor plate area 66567 um2.

| corner | ctl V | ctl_b V | rail V (block/pass) | ctl_b into switch uA | isolation dB | loss dB | driver nA (low/high) | trip up / down V |
|---|---|---|---|---|---|---|---|---|
| tt | 2.824 | 2.608 | 2.824 / 2.609 | 2.508 | 44.96 | 0.739 | 24.2 / 23.8 | 0.603 / 0.603 |
| ss_hot | 2.670 | 2.358 | 2.670 / 2.359 | 2.284 | 37.29 | 0.911 | 16.3 / 16.3 | 0.541 / 0.539 |
| ss_cold | 2.357 | 2.184 | 2.357 / 2.185 | 1.444 | 47.07 | 0.760 | 9.6 / 9.5 | 0.527 / 0.489 |
| ff_hot | 2.742 | 2.415 | 2.742 / 2.417 | 3.929 | 39.39 | 0.726 | 60.9 / 57.6 | 0.607 / 0.603 |
| ff_cold | 3.075 | 2.909 | 3.075 / 2.910 | 3.204 | 51.46 | 0.615 | 44.6 / 43.3 | 0.679 / 0.679 |
| sf_cold | 3.090 | 2.900 | 3.090 / 2.901 | 2.396 | 50.17 | 0.677 | 11.2 / 11.1 | 0.559 / 0.557 |
| fs_hot | 2.641 | 2.364 | 2.641 / 2.365 | 2.876 | 38.57 | 0.822 | 54.3 / 51.1 | 0.711 / 0.711 |

| corner | switch peak V | driver peak V | Vds while conducting V | conduction margin V | forward V | t_pass ns | t_block ns | port steps V (in/out) | rail peak V | ctl peak V | ctl above 3.2 V ns | rail / ctl at rest V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.988 (M1 vgd block) | 2.991 (Mn2 vgd block_to_pass) | 2.533 | 0.515 | -0.427 | 8.66 | 5.10 | -0.160 / -0.164 | 3.047 | 3.047 | 0 | 3.154 / 3.154 |
| ss_hot | 2.900 (M1 vgd block) | 2.852 (Mn2 vgd block_to_pass) | 2.428 | 0.536 | -0.256 | 10.65 | 8.74 | -0.092 / -0.093 | 3.127 | 3.127 | 0 | 3.330 / 3.330 |
| ss_cold | 2.517 (M1 vgd block) | 2.542 (Mn2 vgd block_to_pass) | 2.328 | 0.618 | -0.237 | 9.56 | 7.83 | -0.093 / -0.095 | 2.911 | 2.911 | 0 | 3.017 / 3.017 |
| ff_hot | 2.940 (M1 vgd block) | 2.887 (Mn2 vgd block_to_pass) | 2.416 | 0.157 | 0.111 | 8.47 | 5.65 | -0.117 / -0.120 | 3.244 | 3.244 | 8275 | 3.401 / 3.401 |
| ff_cold | 3.195 (M1 vgd block) | 3.217 (Mn2 vgd block_to_pass) | 2.691 | 0.464 | -0.573 | 7.56 | 3.10 | -0.254 / -0.263 | 3.023 | 3.023 | 0 | 3.075 / 3.075 |
| sf_cold | 3.223 (M1 vgd block) | 3.251 (Mn2 vgd block_to_pass) | 2.697 | 0.578 | -0.577 | 9.56 | 4.74 | -0.224 / -0.230 | 2.995 | 2.995 | 0 | 3.090 / 3.090 |
| fs_hot | 2.855 (M1 vgd block) | 2.816 (Mn2 vgd block_to_pass) | 2.415 | 0.217 | 0.062 | 9.38 | 6.75 | -0.097 / -0.100 | 3.158 | 3.158 | 0 | 3.300 / 3.300 |

### Diode form

Device gate area 87.9 um2, capacitor plate area 0 um2.

| corner | ctl V | ctl_b V | rail V (block/pass) | ctl_b into switch uA | isolation dB | loss dB | driver nA (low/high) | trip up / down V |
|---|---|---|---|---|---|---|---|---|
| tt | 2.835 | 3.299 | 3.300 / 3.300 | 3.172 | 45.00 | 0.716 | 0.6 / 47.3 | 0.593 / 0.593 |
| ss_hot | 2.667 | 2.968 | 2.970 / 2.970 | 2.876 | 37.27 | 0.889 | 2.3 / 30.1 | 0.525 / 0.525 |
| ss_cold | 2.369 | 2.969 | 2.970 / 2.970 | 1.963 | 47.14 | 0.733 | 0.0 / 19.0 | 0.517 / 0.487 |
| ff_hot | 2.752 | 2.968 | 2.970 / 2.970 | 4.825 | 39.43 | 0.706 | 40.0 / 78.2 | 0.591 / 0.591 |
| ff_cold | 3.097 | 3.629 | 3.630 / 3.630 | 3.998 | 51.50 | 0.593 | 1.4 / 86.1 | 0.671 / 0.671 |
| sf_cold | 3.109 | 3.629 | 3.630 / 3.630 | 2.999 | 50.20 | 0.655 | 0.1 / 22.2 | 0.559 / 0.533 |
| fs_hot | 2.641 | 2.968 | 2.970 / 2.970 | 3.610 | 38.56 | 0.799 | 17.5 / 87.7 | 0.703 / 0.703 |

| corner | switch peak V | driver peak V | Vds while conducting V | conduction margin V | forward V | t_pass ns | t_block ns | port steps V (in/out) | rail peak V | ctl peak V | ctl above 3.2 V ns | rail / ctl at rest V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.101 (M1 vgd block) | 3.551 (Mn1 vgd pass_to_block) | 2.886 | 0.518 | -0.754 | 8.29 | 10.56 | -0.094 / -0.094 | 3.630 | 3.163 | 0 | 3.630 / 3.165 |
| ss_hot | 3.026 (M1 vgd block) | 3.191 (Mn1 vgd pass_to_block) | 2.719 | 0.538 | -0.543 | 9.93 | 20.20 | -0.050 / -0.051 | 3.630 | 3.313 | 17468 | 3.630 / 3.327 |
| ss_cold | 2.787 (M1 vds pass_to_block) | 3.227 (Mp2 vgd pass_to_block) | 2.719 | 0.621 | -0.609 | 9.20 | 18.20 | -0.062 / -0.062 | 3.630 | 3.024 | 0 | 3.630 / 3.029 |
| ff_hot | 3.094 (M1 vgd block) | 3.180 (Mn1 vgd pass_to_block) | 2.683 | 0.202 | 0.068 | 7.93 | 12.02 | -0.061 / -0.061 | 3.630 | 3.406 | 18726 | 3.630 / 3.411 |
| ff_cold | 3.252 (M1 vgd block) | 3.906 (Mpc1 vgs pass_to_block) | 3.045 | 0.468 | -0.915 | 7.38 | 5.84 | -0.157 / -0.158 | 3.630 | 3.097 | 0 | 3.630 / 3.096 |
| sf_cold | 3.315 (M1 vgd block) | 3.876 (Mp2 vgd pass_to_block) | 3.050 | 0.581 | -0.923 | 10.11 | 9.11 | -0.146 / -0.147 | 3.630 | 3.106 | 0 | 3.630 / 3.109 |
| fs_hot | 3.013 (M1 vgd block) | 3.234 (Mn1 vgd pass_to_block) | 2.697 | 0.423 | -0.179 | 8.47 | 15.65 | -0.052 / -0.052 | 3.630 | 3.300 | 17992 | 3.630 / 3.300 |

### Rail form

Device gate area 152.9 um2, capacitor plate area 66899 um2.

| corner | ctl V | ctl_b V | rail V (block/pass) | ctl_b into switch uA | isolation dB | loss dB | driver nA (low/high) | trip up / down V |
|---|---|---|---|---|---|---|---|---|
| tt | 2.656 | 2.655 | 2.656 / 2.656 | 2.553 | 44.31 | 0.738 | 189.7 / 189.3 | 0.599 / 0.599 |
| ss_hot | 2.454 | 2.452 | 2.454 / 2.453 | 2.375 | 36.16 | 0.908 | 113.4 / 113.4 | 0.535 / 0.533 |
| ss_cold | 2.229 | 2.228 | 2.229 / 2.229 | 1.473 | 46.27 | 0.758 | 76.9 / 76.8 | 0.519 / 0.489 |
| ff_hot | 2.527 | 2.524 | 2.527 / 2.526 | 4.106 | 38.41 | 0.722 | 205.4 / 202.0 | 0.601 / 0.599 |
| ff_cold | 2.933 | 2.931 | 2.933 / 2.932 | 3.229 | 51.11 | 0.614 | 346.9 / 345.7 | 0.677 / 0.675 |
| sf_cold | 2.962 | 2.961 | 2.962 / 2.961 | 2.447 | 49.86 | 0.675 | 89.5 / 89.3 | 0.559 / 0.559 |
| fs_hot | 2.413 | 2.410 | 2.413 / 2.412 | 2.933 | 37.41 | 0.820 | 310.9 / 307.7 | 0.709 / 0.709 |

| corner | switch peak V | driver peak V | Vds while conducting V | conduction margin V | forward V | t_pass ns | t_block ns | port steps V (in/out) | rail peak V | ctl peak V | ctl above 3.2 V ns | rail / ctl at rest V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.827 (M1 vgd block) | 2.904 (Mn1 vgd pass_to_block) | 2.572 | 0.515 | -0.449 | 8.65 | 4.92 | -0.167 / -0.172 | 3.630 | 3.630 | 12444 | 2.986 / 2.986 |
| ss_hot | 2.696 (M1 vgd block) | 2.672 (Mn1 vgd pass_to_block) | 2.474 | 0.536 | -0.300 | 10.65 | 8.20 | -0.103 / -0.105 | 3.630 | 3.630 | 7345 | 3.114 / 3.114 |
| ss_cold | 2.410 (M1 vds pass_to_block) | 2.492 (Mp2 vgd pass_to_block) | 2.355 | 0.618 | -0.258 | 9.20 | 7.65 | -0.099 / -0.100 | 3.630 | 3.630 | 1668 | 2.889 / 2.889 |
| ff_hot | 2.737 (M1 vgd block) | 2.735 (Mn1 vgd pass_to_block) | 2.477 | 0.163 | 0.105 | 8.47 | 5.29 | -0.133 / -0.137 | 3.630 | 3.630 | 13072 | 3.187 / 3.187 |
| ff_cold | 3.054 (M1 vgd block) | 3.204 (Mpc1 vgs pass_to_block) | 2.700 | 0.465 | -0.584 | 7.38 | 3.10 | -0.258 / -0.267 | 3.630 | 3.630 | 15756 | 2.933 / 2.933 |
| sf_cold | 3.097 (M1 vgd block) | 3.212 (Mp2 vgd pass_to_block) | 2.729 | 0.579 | -0.606 | 9.38 | 4.74 | -0.235 / -0.241 | 3.630 | 3.630 | 6348 | 2.962 / 2.962 |
| fs_hot | 2.641 (M1 vgd block) | 2.674 (Mn1 vgd pass_to_block) | 2.433 | 0.231 | 0.049 | 9.38 | 6.56 | -0.103 / -0.105 | 3.630 | 3.630 | 14601 | 3.073 / 3.073 |

### Split form

Device gate area 220.9 um2, capacitor plate area 67897 um2.

| corner | ctl V | ctl_b V | rail V (block/pass) | ctl_b into switch uA | isolation dB | loss dB | driver nA (low/high) | trip up / down V |
|---|---|---|---|---|---|---|---|---|
| tt | 2.796 | 3.297 | 2.796 / 2.796 | 3.170 | 44.86 | 0.716 | 47.7 / 47.3 | 0.603 / 0.603 |
| ss_hot | 2.633 | 2.965 | 2.633 / 2.632 | 2.873 | 37.10 | 0.889 | 30.1 / 30.1 | 0.539 / 0.539 |
| ss_cold | 2.336 | 2.968 | 2.336 / 2.336 | 1.963 | 46.95 | 0.733 | 16.5 / 16.5 | 0.529 / 0.489 |
| ff_hot | 2.707 | 2.963 | 2.707 / 2.705 | 4.816 | 39.25 | 0.706 | 81.6 / 78.0 | 0.605 / 0.605 |
| ff_cold | 3.054 | 3.627 | 3.054 / 3.054 | 3.996 | 51.41 | 0.593 | 87.6 / 86.3 | 0.683 / 0.681 |
| sf_cold | 3.069 | 3.628 | 3.069 / 3.069 | 2.998 | 50.12 | 0.655 | 22.3 / 22.1 | 0.559 / 0.555 |
| fs_hot | 2.603 | 2.965 | 2.603 / 2.602 | 3.606 | 38.39 | 0.799 | 90.9 / 87.7 | 0.713 / 0.713 |

| corner | switch peak V | driver peak V | Vds while conducting V | conduction margin V | forward V | t_pass ns | t_block ns | port steps V (in/out) | rail peak V | ctl peak V | ctl above 3.2 V ns | rail / ctl at rest V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.962 (M1 vgd block) | 3.013 (Mpc1 vgs pass_to_block) | 2.883 | 0.518 | -0.753 | 8.66 | 4.74 | -0.225 / -0.229 | 3.004 | 3.004 | 0 | 3.126 / 3.126 |
| ss_hot | 2.865 (M1 vgd block) | 2.814 (Mpc1 vgd pass_to_block) | 2.744 | 0.538 | -0.542 | 10.65 | 7.66 | -0.145 / -0.147 | 3.065 | 3.065 | 0 | 3.292 / 3.292 |
| ss_cold | 2.787 (M1 vds pass_to_block) | 2.993 (Mhq2 vds pass_to_block) | 2.732 | 0.621 | -0.608 | 9.56 | 7.29 | -0.148 / -0.150 | 2.875 | 2.875 | 0 | 2.996 / 2.996 |
| ff_hot | 2.906 (M1 vgd block) | 2.867 (Mpc1 vgd pass_to_block) | 2.705 | 0.201 | 0.069 | 8.47 | 4.93 | -0.177 / -0.181 | 3.188 | 3.188 | 0 | 3.366 / 3.366 |
| ff_cold | 3.174 (M1 vgd block) | 3.286 (Mpc1 vgs pass_to_block) | 3.045 | 0.468 | -0.914 | 7.56 | 3.10 | -0.328 / -0.336 | 2.992 | 2.992 | 0 | 3.054 / 3.054 |
| sf_cold | 3.202 (M1 vgd block) | 3.273 (Mpc1 vgd pass_to_block) | 3.051 | 0.581 | -0.923 | 9.56 | 4.75 | -0.295 / -0.301 | 2.962 | 2.962 | 0 | 3.069 / 3.069 |
| fs_hot | 2.820 (M1 vgd block) | 2.803 (Mn1 vgd pass_to_block) | 2.721 | 0.423 | -0.177 | 9.38 | 6.02 | -0.149 / -0.152 | 3.099 | 3.099 | 0 | 3.262 / 3.262 |

The areas are the sum of the devices' W times L and of the MIM plates, before any drawing. The reservoir dominates, and its plates can sit over the devices, since MIM lies between Metal5 and TopMetal1.

## Checks of the figures

- **Switching time by hand.** To pass, each gate discharges from ctl's high level through its 2 kohm feed and a third share of the output nmos, into its 1 pF bypass and the gate's mean capacitance over the swing (the kit model's cgg), down to the gate level at which AC runs of the switch with the gates held give 90 % of the pass transmission. At tt this is 2619 ohm, 1.70 pF and 0.571 V, so 7.11 ns, against 8.36 ns from the edge run with a -10 dBm carrier, counted from the moment ctl has made 10 % of its change (15 % apart, tests/test_driver_hand.py). To block, the same sum gives 1.81 ns against 3.76 ns. The devices must then also discharge the line from its bias, which the gate feed's time constant does not cover, so that case is a listed miss.
- **Static current by a second simulation.** At ff_hot each driver device was simulated alone with its four terminals forced to the driver's operating point, and the currents it draws from vdd and vddl were summed: 60.93 nA against 60.93 nA with the input low, 57.57 nA against 57.57 nA with it high. The largest shares are the rail diode's 22.3 nA, which is the bleeder's current, and the leakage of the off sg13_lv pmos of the input stage, up to 21.6 nA at 125 C.
- **Switching bench.** `signoff sim signoff/spst.toml switching --schematic` on the same driver and the switch's own schematic gives t_pass 7.60 to 10.69 ns and t_block 2.97 to 8.78 ns, within 0.15 ns of the study at every corner (its input edge takes 20 ps, the study's 100 ps). The quiescent bench gives 9.57 to 60.93 nA and the powerup bench the same rest values as the study.
- **Switching and power-up measurement.** The study takes t_pass, t_block, the port steps and the conducting Vds with the functions of benches/switching_figures.py, and the power-up figures with those of benches/powerup_figures.py, which its tests hold on ideal circuits (an AM carrier with a known exponential envelope in both directions, a step with no carrier, edges just past 50 ns, the logic edge moved in both orders, the 1 % current threshold).

## Benches

| bench | deck | figures |
|---|---|---|
| switching | benches/switching.sp, post benches/switching_figures.py | t_pass_ns, t_block_ns, step_in_v, step_out_v, vds_on_m1_v to vds_on_m3_v, env_pass_mv, env_block_mv |
| quiescent | benches/quiescent.sp, post benches/quiescent_figures.py | idd_na (the larger of the two input states, vdd plus vddl), idd_low_na, idd_high_na, ctlb_ua (the switch's own current in ctl_b, pass state) |
| powerup | benches/powerup.sp, post benches/powerup_figures.py | rail_peak_v, ctl_peak_v, rail_over_ns, ctl_over_ns (above 3.2 V), rail_final_v, ctl_final_v, rail_rest_v, ctl_rest_v |

The switching bench runs four transients with a 5.5 GHz carrier at 12 dBm: both states held from their own operating points, then one edge each way. It reads the switch devices' drain currents from device probes, which exist only on the schematic, so it runs with `signoff sim signoff/spst.toml switching --schematic` until the driver is drawn. On make pex's netlist, which holds one device per finger, it stops at its probe check before the transients. The power-up bench ramps vdd to 3.63 V at every corner's process and temperature, since the supply and temperature ranges are independent, and takes the rest values from the operating point at 3.63 V, because the rail approaches them on its bleeder for hundreds of microseconds.

## Open points

- **3.63 V above -40 C.** The rail follows vdd one diode drop down, and the drop is 0.5 to 0.6 V at -40 C but 0.23 to 0.33 V at 125 C. At 3.63 V ctl rests at 3.15 V at tt and 27 C and at 3.30 to 3.40 V at 125 C, so M1's gate to drain reaches 3.3 to 3.55 V in the block state and the driver's own devices see the rail. The locked corners put 3.63 V only at -40 C, where every figure is met, but the specification's supply and temperature ranges are independent. The power-up bench shows it at ss_hot, ff_hot and fs_hot (ctl above 3.2 V for the rest of the run at ff_hot). Every form tried has it, because each references its level to vdd through a device whose threshold falls with temperature. The way forward is a limit against a temperature-stable reference, for example a shunt limiter on vr that engages above about 3.1 V, which none of the forms has.
- **Toggle rate.** The reservoir loses 13 to 20 pC an edge and refills through the diode at tens of nA. A burst of edges at 5 MHz brings ctl_b down to 1.81 V at ss_hot within 20 us, where the line at 12 dBm swings 0.35 V below its p-well. At 1 MHz it holds. The specification gives no toggle rate.
- **Undefined input and power-up order.** An input held at mid level draws about 42 uA from vdd, and with vddl still at 0 V both outputs rest high, so the switch is in neither state.
- The other review cases are in doc/design_review.rst, section Review of the driver.

## Record of the attempts

No form meets every figure at 3.63 V above -40 C. The drop form is kept, and gintar:sizing:block_stress stays open with its figure. The three attempts that stand as the out-of-reach record of the project row off_stress are:

1. diode form: ctl 3.10 to 3.11 V at the 3.63 V corners, switch peak 3.32 V (M1 Vgd, sf_cold), driver peak 3.91 V (ctl's first stage, ff_cold), ctl at rest 3.33 and 3.41 V at ss_hot and ff_hot with vdd at 3.63 V;
2. rail form: every corner peak within 3.3 V (3.21 V at sf_cold), but the rail rests at 3.63 V for 1.7 to 15.8 us after power-up and draws 77 to 347 nA;
3. drop form: every corner peak within 3.3 V (switch 3.22 V, driver 3.25 V at sf_cold), ctl at rest 3.15 V at tt and 27 C and 3.30 to 3.40 V at 125 C with vdd at 3.63 V.

The split form shares the drop form's ctl and its limit at 3.63 V (3.26 to 3.37 V at rest at 125 C).

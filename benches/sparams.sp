sparams bench: insertion loss, isolation and return loss of the switch over 5.15 to 5.85 GHz, divider current

* One instance per state, each between two 50 ohm ports. The first AC run
* drives the input ports and the second the pass instance's output port, for
* S22. A 1 V source behind 50 ohm sends a 0.5 V wave, so S21 = 2 v(out) and
* S11 = 2 v(in) - 1. The operating point gives the current into ctl_b.

* PASS STATE
Xpass passin passout passctl passctlb passvdd 0 gintar_spst
Vpassctl passctl 0 dc 0
Vpassctlb passctlb 0 dc {vdd}
Vpassvdd passvdd 0 dc {vdd}
Vpassin passinsrc 0 dc 0 ac 1
Rpassin passinsrc passin 50
Vpassout passoutsrc 0 dc 0 ac 0
Rpassout passoutsrc passout 50

* BLOCK STATE
Xblock blockin blockout blockctl blockctlb blockvdd 0 gintar_spst
Vblockctl blockctl 0 dc {vdd}
Vblockctlb blockctlb 0 dc 0
Vblockvdd blockvdd 0 dc {vdd}
Vblockin blockinsrc 0 dc 0 ac 1
Rblockin blockinsrc blockin 50
Vblockout blockoutsrc 0 dc 0 ac 0
Rblockout blockoutsrc blockout 50

.control
op
let divider = -i(vpassctlb)
echo sparams_raw divider $&divider

* FORWARD
ac lin 29 5.15e9 5.85e9
let hertz = real(frequency)
let pass_s21 = mag(2*v(passout))
let pass_s11 = mag(2*v(passin) - 1)
let block_s21 = mag(2*v(blockout))
echo sparams_raw forward_hz $&hertz
echo sparams_raw pass_s21 $&pass_s21
echo sparams_raw pass_s11 $&pass_s11
echo sparams_raw block_s21 $&block_s21

* REVERSE
alter @vpassin[acmag]=0
alter @vpassout[acmag]=1
ac lin 29 5.15e9 5.85e9
let hertz = real(frequency)
let pass_s22 = mag(2*v(passout) - 1)
echo sparams_raw reverse_hz $&hertz
echo sparams_raw pass_s22 $&pass_s22
.endc
.end

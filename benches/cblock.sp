cblock bench: series capacitance of every capacitor variant at 5.5 GHz against its plate

* Each top plate is driven with vdd of bias, and the current is read where it
* leaves the bottom plate, so the plates' capacitance to the substrate is not
* counted. The plates are those of designs/primitives.tcl, in um.
Xdc dctop dcbottom cblock_dc
Vdctop dctop 0 dc {vdd} ac 1
Vdcbottom dcbottom 0 dc 0
Xcin cintop cinbottom cin
Vcintop cintop 0 dc {vdd} ac 1
Vcinbottom cinbottom 0 dc 0
Xbypass bypasstop bypassbottom cblock_bypass
Vbypasstop bypasstop 0 dc {vdd} ac 1
Vbypassbottom bypassbottom 0 dc 0
Xmin mintop minbottom cblock_min
Vmintop mintop 0 dc {vdd} ac 1
Vminbottom minbottom 0 dc 0
Xmax maxtop maxbottom cblock_max
Vmaxtop maxtop 0 dc {vdd} ac 1
Vmaxbottom maxbottom 0 dc 0

.control
ac lin 1 5.5e9 5.5e9
let hertz = real(frequency)
echo "cblock_raw frequency $&hertz"
let dc_re = real(i(vdcbottom))
let dc_im = imag(i(vdcbottom))
echo "cblock_raw cblock_dc $&dc_re $&dc_im 51.59 51.59"
let cin_re = real(i(vcinbottom))
let cin_im = imag(i(vcinbottom))
echo "cblock_raw cin $&cin_re $&cin_im 40 40"
let bypass_re = real(i(vbypassbottom))
let bypass_im = imag(i(vbypassbottom))
echo "cblock_raw cblock_bypass $&bypass_re $&bypass_im 25.77 25.77"
let min_re = real(i(vminbottom))
let min_im = imag(i(vminbottom))
echo "cblock_raw cblock_min $&min_re $&min_im 1.14 1.145"
let max_re = real(i(vmaxbottom))
let max_im = imag(i(vmaxbottom))
echo "cblock_raw cblock_max $&max_re $&max_im 75 75"
.endc
.end

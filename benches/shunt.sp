shunt device on resistance and off capacitance

* ON: full gate drive, 10 mV across the channel
Xon don gon 0 bon won shunt300
Vdon don 0 10m
Vgon gon 0 {vdd}
Rbon bon 0 10k
Vwon won 0 {vdd}

* OFF: gate at RF ground, p-well floated through 10 kohm, drain at vdd
Xoff doff goff 0 boff woff shunt300
Vdoff doff 0 dc {vdd} ac 1
Vgoff goff 0 0
Rboff boff 0 10k
Vwoff woff 0 {vdd}

.control
op
let on_v = v(don)
let on_i = -i(vdon)
echo "shunt_raw op $&on_v $&on_i"
ac lin 1 5.5e9 5.5e9
let off_f = real(frequency)
let off_re = real(-i(vdoff))
let off_im = imag(-i(vdoff))
echo "shunt_raw ac $&off_f $&off_re $&off_im"
.endc
.end

# Option handling of gintar::shunt, run inside Magic by tests/test_package.py.
set command gintar::shunt
source [file join $env(GINTAR_ROOT) tests cases option_cases.tcl]

refused unknown_option {-width} -width 10
refused missing_value {-nf {needs a value}} -w 10 -nf
refused width_text {-w abc} -w abc
refused width_nan {-w nan} -w nan
refused width_below {-w 0.295 0.3 50} -w 0.295
refused width_above {-w 50.005 0.3 50} -w 50.005
refused width_off_grid {-w 0.333 grid} -w 0.333
refused length_below {-l 0.445 0.45 10} -l 0.445
refused length_above {-l 10.005 0.45 10} -l 10.005
refused fingers_zero {-nf 0 1 100} -nf 0
refused fingers_above {-nf 101 1 100} -nf 101
refused fingers_fraction {-nf 2.5 {whole number}} -nf 2.5
refused repeated {-w twice} -w 10 -nf 2 -w 5
refused iso_word {-iso none buried} -iso none
refused ring_word {-ring open closed} -ring open
if {![catch {gintar::shunt 1x -w 1}]} {puts "not ok cell_name_direct: 1x was accepted"} else {puts "ok cell_name_direct"}

accepted width_low_limit -w 0.3 -nf 1
accepted width_high_limit -w 50 -nf 1
accepted length_limits -w 1 -nf 1 -l 10
accepted fingers_limit -w 0.3 -nf 100
accepted fingers_leading_zero -w 1 -nf 08

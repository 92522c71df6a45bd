* kit well diode against the isolbox stand-in
.lib {models}/cornerDIO.lib dio_tt
.temp {temp}

* one well bias, each diode behind its own ammeter
vwell well 0 dc 1.2 ac 1
vkit well well_kit 0
xkit well_kit 0 ddnwpsub w=6u l=6.2u
vbox well well_box 0
xbox well_box well_box 0 isolbox w=6u l=6.2u

* current from -0.6 to 2.5 V, then charge at 1.2 V and 1 MHz
.control
dc vwell -0.6 2.5 0.05
wrdata {out}/current.txt i(vkit) i(vbox)
ac lin 1 1meg 1meg
let kit_c = imag(i(vkit))
let box_c = imag(i(vbox))
echo "kit_c = $&kit_c"
echo "box_c = $&box_c"
.endc
.end

resistor reflection: matched and 100 ohm loads behind a 50 ohm source
Vsource emf 0 dc 0 ac 2
Rsource emf port 50
Rload port 0 {rload}
.param rload = 50
.ac lin 5 2.4e9 2.4835e9
.control
set filetype=ascii
run
write resistor_50.raw v(port) i(vsource)
alterparam rload = 100
reset
run
write resistor_100.raw v(port) i(vsource)
.endc
.end

sine record: a 2.44 GHz tone of 10 mV peak into a resistor
Vsource out 0 dc 0 sin(0 10m 2.44e9)
Rload out 0 1k
.tran 3.2e-12 4.1e-9 0 3.2e-12
.control
set filetype=binary
run
write sine_tran.raw v(out)
.endc
.end

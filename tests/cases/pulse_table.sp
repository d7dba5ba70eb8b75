* Pulse table for the measurement tests
vdd vdd 0 2.5
rload vdd 0 1k
vp p 0 pulse(0 1 0 50p 50p 4.45n 10n)
vn n 0 pulse(1 0 0 50p 50p 4.45n 10n)
.options method=trap
.tran 0.2n 50n 0 0.2n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pulse_table.txt v(p) v(n) i(vdd)
.endc
.end

wrdata formats and a pulsed supply load
vsweep a 0 0
r1 a b 1k
r2 b 0 3k
vdd vdd 0 1.8
rload vdd 0 1.8k
iload vdd 0 pulse(0 2m 10n 1n 1n 20n 50n)
.control
dc vsweep 0 1 0.25
wrdata dc_paired.txt v(b) i(vsweep)
set wr_vecnames
wrdata dc_named.txt v(b) i(vsweep)
set wr_singlescale
wrdata dc_single.txt v(b) i(vsweep)
unset wr_singlescale
unset wr_vecnames
tran 0.5n 100n
wrdata tran_supply.txt i(vdd)
.endc
.end

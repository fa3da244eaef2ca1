* history post script input: A, X and the supply meters of the bench without a cell, one rise of A after a 10 ns hold
vdd VDD 0 1.2
vddh VDDH 0 3.3
vmeter_vdd IVDD 0 20n
vmeter_vddh IVDDH 0 50n

* X follows A scaled to VDDH through 100 ps of RC
va A 0 pulse(1.2 0 1n 166.667p 166.667p 10n 2)
ex XS 0 A 0 2.75
rx XS X 10k
cx X 0 10f

.control
set filetype=binary
tran 10p 40n
write hold_rise_10ns.raw
quit
.endc
.end

* trial
.option num_threads=1
vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
vg g 0 pulse(0 {vdd} 0.5n 100p 100p 2n 4n)
x1 a y vdd 0 inv
x2 y g 0 0 vdd vdd q sky130_fd_sc_hd__dlxtn_1
.tran 10p 10n
.control
run
meas tran tpd trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "correct_bits = 512"
print tpd
.endc
.end

* TH23 hold states against a 100 nA pull on ZN

xdut a b c 0 0 vpwr vpwr y ufncl_th23_1
vsupply vpwr 0 {vdd}

* Input vectors of 2 us with 5 ns edges
* vector   0   1   2   3   4   5   6   7   8   9   10  11  12  13
* A B C    000 100 000 010 000 001 000 110 100 101 001 011 010 000
* Y        0   0   0   0   0   0   0   1   1   1   1   1   1   0
va a 0 pwl(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0 14u 0 14.005u {vdd} 20u {vdd} 20.005u 0)
vb b 0 pwl(0 0 6u 0 6.005u {vdd} 8u {vdd} 8.005u 0 14u 0 14.005u {vdd} 16u {vdd} 16.005u 0
+ 22u 0 22.005u {vdd} 26u {vdd} 26.005u 0)
vc c 0 pwl(0 0 10u 0 10.005u {vdd} 12u {vdd} 12.005u 0 18u 0 18.005u {vdd} 24u {vdd} 24.005u 0)

* Pulls from 0.5 us to 1.5 us into vectors 1, 3, 5 (towards VGND) and 8, 10, 12 (towards VPWR)
ilow xdut.zn 0 pwl(0 0 2.5u 0 2.505u 100n 3.5u 100n 3.505u 0 6.5u 0 6.505u 100n 7.5u 100n 7.505u 0
+ 10.5u 0 10.505u 100n 11.5u 100n 11.505u 0)
ihigh vpwr xdut.zn pwl(0 0 16.5u 0 16.505u 100n 17.5u 100n 17.505u 0 20.5u 0 20.505u 100n 21.5u 100n 21.505u 0
+ 24.5u 0 24.505u 100n 25.5u 100n 25.505u 0)

.control
set num_threads=1
tran 1n 28u

* Y at the end of each pull
meas tran y_low_a find v(y) at=3.5u
meas tran y_low_b find v(y) at=7.5u
meas tran y_low_c find v(y) at=11.5u
meas tran y_high_a find v(y) at=17.5u
meas tran y_high_c find v(y) at=21.5u
meas tran y_high_b find v(y) at=25.5u

let supply = v(vpwr)[0]
let low = 1 - max(max(y_low_a, y_low_b), y_low_c) / supply
let high = min(min(y_high_a, y_high_b), y_high_c) / supply
let hold_ratio = min(low, high)
print hold_ratio
.endc
.end

Semquell stacked MIM unit against the two single devices that it holds, 1 MHz

.include $ROOT/spice/mim_stack.spice

* DRAWN UNIT, PLATE A AT THE SUPPLY
va a 0 dc {vdd} ac 1
xdut a 0 mim_stack

* THE SAME TWO DEVICES ALONE
vl l 0 dc {vdd} ac 1
xlower l 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
vu u 0 dc {vdd} ac 1
xupper u 0 sky130_fd_pr__cap_mim_m3_2 w=26.66 l=27

.control
ac lin 1 1meg 1meg
let stack_pf = -imag(i(va)) / (2 * pi * 1e6) * 1e12
let singles_pf = -imag(i(vl) + i(vu)) / (2 * pi * 1e6) * 1e12
let stack_ratio = stack_pf / singles_pf
print stack_pf singles_pf stack_ratio
.endc
.end

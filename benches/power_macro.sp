* Fractia active power over row 0

.include benches/macro_bench.spice

.control
set num_threads=1

* Keep ngspice's truncation tolerance of 7, which d_cosim would lower to 1 for the whole circuit
set xtrtol=7

* Run to row 0's VALID. The 20 ns step limit left the row's power within 0.001 uW of a 10 ns one.
save vvdda#branch vvddd#branch VALID level_vddd xdut.rst_hv level_vdd
tran 5n 57u 0 20n

* Average each supply over the 484 cycles before VALID
let vdd_half = v(level_vdd)[0] / 2
let vddd_half = v(level_vddd)[0] / 2
meas tran t_end when v(VALID)=$&vddd_half rise=1
meas tran t_integrate when v(xdut.rst_hv)=$&vdd_half fall=1
let t_start = t_end - 48.4u
let vdda_power_uw = -i(vvdda) * v(level_vdd) * 1e6
let vddd_power_uw = -i(vvddd) * v(level_vddd) * 1e6
meas tran macro_vdda_uw avg vdda_power_uw from=$&t_start to=$&t_end
meas tran macro_vddd_uw avg vddd_power_uw from=$&t_start to=$&t_end

* Row length from the first reset's release, which comes 6 cycles into the row
let row_us = (t_end - t_integrate) * 1e6 + 0.6
print row_us macro_vdda_uw macro_vddd_uw
.endc

.end

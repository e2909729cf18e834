* OUT shift for 1 nA into and out of B at IN = 0.2 V, tt_27, no mismatch, run from the project root by .venv/bin/python -m tahsize.regression --inject
.lib @KIT@ tt
.temp 27
.include @ROOT@/designs/buffer_50p/buffer_50p.spice
VDD vdd 0 1.8
VIN in 0 0.2
IBN vdd ibn 0.5u
IBP ibp 0 0.5u
X1 vdd 0 in out ibn ibp buffer_50p
CL out 0 50p
* x1.b is node B inside the block. IINJ drives its value from 0 into it.
IINJ 0 x1.b 0
.control
set num_threads=1
* AT REST
op
let rest_mv = 1000*(v(out)-v(in))
* 1 NA INTO B
alter iinj dc=1n
op
let into_b = 1000*(v(out)-v(in)) - op1.rest_mv
* 1 NA OUT OF B
alter iinj dc=-1n
op
let out_of_b = 1000*(v(out)-v(in)) - op1.rest_mv
echo inject_shift rest_mv=$&op1.rest_mv into_b_mv_per_na=$&op2.into_b out_of_b_mv_per_na=$&out_of_b
.endc
.end

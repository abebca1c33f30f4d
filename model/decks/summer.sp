summer weights at DC, loaded by the comparator held in reset
.include @HEADER@
.include @NETLIST@

* INPUTS
* The zero-volt sources carry each weight's current
vx1p dx1p 0 {vdd/2 + 0.1}
vx1n dx1n 0 {vdd/2 - 0.1}
vx2p dx2p 0 {vdd/2 - 0.1}
vx2n dx2n 0 {vdd/2 + 0.1}
vap dx1p x1p 0
van dx1n x1n 0
vbp dx2p x2p 0
vbn dx2n x2n 0

* SUMMER AND COMPARATOR
vsup vdd 0 {vdd}
xsum x1p x1n x2p x2n sump sumn 0 summer
xcmp sump sumn clk q qb vdd 0 comparator
vclk clk 0 0
cq q 0 5f
cqb qb 0 3f

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
let ra_p_drop = v(x1p) - v(sump)
let ra_n_drop = v(x1n) - v(sumn)
let rb_p_drop = v(x2p) - v(sump)
let rb_n_drop = v(x2n) - v(sumn)
let ra_p_current = i(vap)
let ra_n_current = i(van)
let rb_p_current = i(vbp)
let rb_n_current = i(vbn)
print ra_p_drop ra_n_drop rb_p_drop rb_n_drop ra_p_current ra_n_current rb_p_current rb_n_current
.endc
.end

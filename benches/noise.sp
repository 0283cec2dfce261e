SNIPT noise bench: single-shot estimate from .noise on one element
* ============================================================================
* noise.sp   Element noise and single-shot estimate
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the spread is an estimate. The n-NORA half is held in its
* evaluation with out_n at mid-supply, and .noise gives the drain noise current
* that discharges the node. Integrated over one element delay and divided by
* the discharge current it gives the element jitter, which adds up in
* quadrature over the elements of a 20 ns reading.
.options sparse
.csparam supply = {vdd}
.param r_hold = 1k
.csparam hold_resistance = {r_hold}

* ----------------------------------------------------------------------------
* Element held in evaluation for .noise
* ----------------------------------------------------------------------------
vdd        vdd         0 {vdd}
vin        in_p        0 {vdd}
iprobe     0           out_n dc 0 ac 1
vhold      hold        0 {vdd/2}
rhold      hold        out_n {r_hold}
vlow       low         0 0
xnoisy vdd in_p out_n out_p outb_n outb_p phase low low vdd noisy_en_n noisy_en_p
+ low vdd vdd low vdd 0 nora_element
xnoisy_latch out_n out_p low vdd vdd 0 sync_latch

* Resistor alone, for its own noise at this temperature
rreference hold reference {r_hold}
iprobe_ref 0 reference dc 0 ac 1

* ----------------------------------------------------------------------------
* Element fired by a real edge for delay and current
* ----------------------------------------------------------------------------
* The feedback input precharges the element first, so the transient starts
* from a precharged node and not from the other stable state.
vfb_n      fb_n        0 pwl(0 {vdd} 300p {vdd} 350p 0)
vfb_p      fb_p        0 pwl(0 0 300p 0 350p {vdd})
vedge      edge_p      0 pwl(0 0 600p 0 650p {vdd})
xfired vdd edge_p fired_n fired_p firedb_n firedb_p fired_phase low fb_n fb_p fired_en_n fired_en_p
+ low vdd vdd low vdd 0 nora_element
xfired_latch fired_n fired_p low vdd vdd 0 sync_latch
xnext fired_n fired_p next_n next_p nextb_n nextb_p next_phase low low vdd next_en_n next_en_p
+ low vdd vdd low vdd 0 nora_element
cw_n  fired_n  0 2f
cw_p  fired_p  0 2f
cw_nb firedb_n 0 5f
cw_pb firedb_p 0 5f

.control
op
setplot const
let current = abs(op1.vhold#branch)

* 1 GHz lies in the flat thermal part of both spectra
ac lin 3 0.5e9 1.5e9
let impedance = abs(v(out_n)[1])
noise v(out_n) iprobe lin 3 0.5e9 1.5e9
setplot noise1
let element_density = onoise_spectrum[1]^2
noise v(reference) iprobe_ref lin 3 0.5e9 1.5e9
setplot noise3
let resistor_density = onoise_spectrum[1]^2
setplot const
let drain_noise = noise1.element_density / ac1.impedance^2 - noise3.resistor_density / hold_resistance^2

tran 1p 1.2n
let half = supply / 2
meas tran delay trig v(edge_p) val=$&half rise=1 targ v(fired_n) val=$&half fall=1
let element_jitter_ps = sqrt(const.drain_noise * delay / 2) / const.current * 1e12
let single_shot_ps = element_jitter_ps * sqrt(20e-9 / delay)
echo "note: single_shot_ps is an estimate from .noise in the evaluation state, not a transient noise run"
print element_jitter_ps single_shot_ps
.endc
.end

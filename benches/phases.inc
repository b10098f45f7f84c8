* integrator phase inputs from bench sources, with the least gap and lead that clockgen's rows allow
* Cycle i starts at first + i clock_period, where the early phase 2 of the cycle before starts to fall. The gap
* runs from the late phase that ends to the early phase that starts, both at 10 % of the supply, and the lead
* from the early to the late phase at half supply, as clockgen_phases measures them.
.param first=1u phase_gap=5n phase_lead=3n phase_edge=2n
.param edge_p1e={phase_edge} edge_p2e={phase_edge}
.param half_period={clock_period/2}

* phase 1 after the fall of phase 2
.param p2_fall={edge_p2e/2 + phase_lead - phase_edge/2}
.param p1e_rise={p2_fall + 0.9*phase_edge + phase_gap - 0.1*edge_p1e}
.param p1_rise={p1e_rise + edge_p1e/2 + phase_lead - phase_edge/2}
.param p1_fall={half_period + edge_p1e/2 + phase_lead - phase_edge/2}

* phase 2 after the fall of phase 1
.param p2e_rise={p1_fall + 0.9*phase_edge + phase_gap - 0.1*edge_p2e}
.param p2_rise={p2e_rise + edge_p2e/2 + phase_lead - phase_edge/2}

* code, direction and reset change once the late phase 2 has fallen
.param code_at={first + p2_fall + phase_edge}

vp1e p1e_source 0 pulse(0 {vdd} {first + p1e_rise} {edge_p1e} {edge_p1e} {half_period - p1e_rise - edge_p1e} {clock_period})
vp1 p1_source 0 pulse(0 {vdd} {first + p1_rise} {phase_edge} {phase_edge} {p1_fall - p1_rise - phase_edge} {clock_period})
vp2e p2e_source 0 pulse(0 {vdd} {first + p2e_rise} {edge_p2e} {edge_p2e} {clock_period - p2e_rise - edge_p2e} {clock_period})
vp2 p2_source 0 pulse(0 {vdd} {first + p2_rise} {phase_edge} {phase_edge} {clock_period + p2_fall - p2_rise - phase_edge} {clock_period})

* 200 Ohm from each source to its pin, well under the on-resistance of clockgen's output inverters (3.5 kOhm
* n-side and 4.6 kOhm p-side at tt, 0.1 V across), and 20 fF of wiring on each pin, as clockgen_phases loads its
* outputs. With the sources straight on the pins, five runs of the sign-off stopped with a time step too small
* at node P1E_I1 (step samples 4, 10 and 26, supply and settle at ff_cold); with the resistors alone step sample
* 26 and a range probe at ff_cold stopped at node P1E. With both, those six runs finish, but step sample 12
* stopped at node P1E in the next sign-off. Each stop came within 1 ns after an early phase had fallen.
rp1e p1e_source p1e 200
rp1 p1_source p1 200
rp2e p2e_source p2e 200
rp2 p2_source p2 200
cp1e p1e 0 20f
cp1 p1 0 20f
cp2e p2e 0 20f
cp2 p2 0 20f

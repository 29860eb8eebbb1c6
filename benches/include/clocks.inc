* Bench clocks
* Two non-overlapping phases and their early copies, 0 to vddd with 10 ns edges, each through 1 kOhm.
* ph1 from 1 us to 199 us of each 400 us cycle, ph2 from 201 us to 399 us; early copies fall 0.5 us sooner.
Vph1 ph1_source 0 pulse(0 {vddd} 1u 10n 10n 197.99u 400u)
Vph1e ph1e_source 0 pulse(0 {vddd} 1u 10n 10n 197.49u 400u)
Vph2 ph2_source 0 pulse(0 {vddd} 201u 10n 10n 197.99u 400u)
Vph2e ph2e_source 0 pulse(0 {vddd} 201u 10n 10n 197.49u 400u)
Rph1 ph1_source ph1 1k
Rph1e ph1e_source ph1e 1k
Rph2 ph2_source ph2 1k
Rph2e ph2e_source ph2e 1k

* load each phase with the wiring that the clock generator drives in the top cell
Cwire_ph1 ph1 0 150f
Cwire_ph2 ph2 0 150f
Cwire_ph1e ph1e 0 80f
Cwire_ph2e ph2e 0 80f

# Crossing corners; written by `make crossings` (scripts/write_crossings.py) from build/signoff/crossings

You run this once, outside CI: the shortest bench of each block at four corners that cross the
project's, on the schematic. Configuration: `crossings/crossings.toml`.

Run: `OMP_NUM_THREADS=1 nice -n 10 signoff run crossings/crossings.toml -j 2` on commit c875907; verdict SIGNOFF OPEN.

| Corner | Transistors | vdd and vddd | Temperature | Resistors, capacitors, HBTs |
|---|---|---|---|---|
| ss_low_cold | ss | 1.14 V | 0 C | typical |
| ff_low_hot | ff | 1.14 V | 70 C | typical |
| ss_fast_passives | ss | 1.2 V | 27 C | bcs |
| ff_slow_passives | ff | 1.2 V | 27 C | wcs |

## Figures

| Row | Figure | ss_low_cold | ff_low_hot | ss_fast_passives | ff_slow_passives | Limit | Result |
|---|---|---|---|---|---|---|---|
| clock_nonoverlap | clockgen.nonoverlap_us (us) | 1 | 0.83 | stopped | 0.74 | at least 0.5 | stopped at ss_fast_passives |
| clock_early_lead | clockgen.early_lead_us (us) | 0.59 | 0.47 | stopped | 0.42 | at least 0.3 | stopped at ss_fast_passives |
| chop_gap | clockgen.chop_gap_us (us) | 0.03271 | 0.02945 | stopped | 0.02808 | at least 0.01 | stopped at ss_fast_passives |
| chop_after_ph2 | clockgen.chop_after_ph2_us (us) | 0.03459 | 0.03162 | stopped | 0.0262 | at least 0.01 | stopped at ss_fast_passives |
| chop_before_ph1e | clockgen.chop_before_ph1e_us (us) | 0.9136 | 0.748 | stopped | 0.6628 | at least 0.2 | stopped at ss_fast_passives |
| chop_period | clockgen.chop_period_us (us) | 800 | 800 | stopped | 800 | 799 to 801 | stopped at ss_fast_passives |
| sh_stability | loops.sh_pm_deg (deg) | 83.37 | 84.98 | 83.67 | 84.18 | at least 60 | met |
| hpf_stability | loops.hpf_pm_deg (deg) | 83.38 | 82.8 | 83.16 | 83.21 | at least 60 | met |
| hpf_cm_stability | loops.hpf_cm_pm_deg (deg) | 89.89 | 91.92 | 89.89 | 90.79 | at least 45 | met |
| lpf_stability | loops.lpf_pm_deg (deg) | 86.73 | 87.06 | 86.82 | 86.78 | at least 60 | met |
| lpf_cm_stability | loops.lpf_cm_pm_deg (deg) | 87.63 | 86.24 | 87.68 | 87.18 | at least 45 | met |
| hpf_loaded_gain | hpfgain.hpf_loaded_gain_db (dB) | 90.59 | 74.57 | 89.59 | 79.94 | at least 68 | met |
| startup | startup.cm_settle_cycles (cycles) | 4 | 5 | 4 | 4 | at most 10 | met |

## Runs

| Bench | ss_low_cold | ff_low_hot | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| clockgen | ran; 1 operating point(s) by transient fallback | ran | stopped at 1.801 ms, "Timestep too small" at node clk; 1 operating point(s) by transient fallback | ran; 1 operating point(s) by transient fallback |
| hpfgain | ran | ran | ran | ran |
| loops | ran | ran | ran | ran |
| startup | ran; 2 operating point(s) by transient fallback | ran; 1 operating point(s) by transient fallback | ran; 2 operating point(s) by transient fallback | ran; 2 operating point(s) by transient fallback |

Each run's deck and log are in `build/signoff/crossings/spec/BENCH/CORNER/`. A row missed or stopped here stands in
`signoff/pending` as `crossings:spec:ROW`.

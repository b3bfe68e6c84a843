# Crossings of the corners

The sign-off's five corners pair each MOS corner with its own passives, supply and temperature.
Before the corners count as closed, we ran each block's shortest bench once at four crossings
that the specification's ranges allow. The crossings are extra corners of a configuration that
`make crossings` writes into `build/crossings.toml`, which includes `signoff/neuron.toml`. They
are not part of the sign-off and CI does not run them.

| crossing | MOS | res, cap, hbt | temp | vdd |
|---|---|---|---|---|
| slow_cold | ss | wcs | 0 C | 1.08 V |
| fast_hot_low | ff | bcs | 70 C | 1.08 V |
| ss_bcs | ss | bcs | 70 C | 1.08 V |
| ff_wcs | ff | wcs | 0 C | 1.32 V |

slow_cold is the same point as the sign-off corner ss_cold. Its run therefore repeats ss_cold,
and its figures equal the sign-off's ss_cold figures wherever the README or `signoff/pending`
quotes one (leak 0.8942 nA, pin at 200 nA 0.36013 V, burst error +0.481 %, detector 22.7 nA,
output peak at power-up 0.023569 V).

## Benches

Each block is judged by the shortest bench among those that judge it (the `bench` key of its
`[[cell]]` entry):

| block | bench | seconds a run |
|---|---|---|
| bias, leak | leak | under 1 |
| syn_mirror | mirror | 81 to 94 |
| detector | detector | 19 to 21 |
| latch, delay | pulse | 12 to 17 |
| por | powerup | 7 to 9 |

We ran the detector bench for the detector. The pulse bench also shows that the detector
switches (one output pulse per crossing), but it is only a little shorter and it does not
measure the detector's own row, the current drawn at the switching point. The pulse bench was
run anyway for the latch and the delay.

## Run

All figures are from the schematic (`cells/*.spice` with `cells/core.spice` and
`cells/neuron.spice`, commit c62fb92). No layout is drawn yet.

    make crossings

On 2026-12-24 from 23:36 to 23:41 UTC, on this machine's 8 cores shared with other work. The
target runs, one bench at a time,

    signoff sim build/crossings.toml BENCH --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs \
        --samples 0 -j 3 --out build/signoff/crossings/BENCH

for BENCH in leak, mirror, detector, pulse and powerup, so at most three ngspice processes run at
once. Each bench ran once at each crossing with its own run folder, with the sign-off's seed and
no mismatch samples. The target exits non-zero because the mirror bench missed two rows, after
all five benches had run.

None of the 20 runs stopped. Every ngspice run finished, and every post script read its record
and printed its figures.

## Misses

| row | limit | crossing | figure | nearest sign-off corner |
|---|---|---|---|---|
| pin_loop_stability | at most 10 % | fast_hot_low | 18.19 % | ff_hot 19.07 % |
| pin_loop_stability | at most 10 % | ff_wcs | 12.31 % | ff 12.7 % |
| pin_loop_stability | at most 10 % | ss_bcs | 10.23 % | ss 10.4 % |
| mirror_burst_error | at least -2 %, at most 2 % | fast_hot_low | -2.41 % | ff_hot -1.62 % |

Every other row met its limit at all four crossings. The circuits were not changed for this run.

- **pin_loop_stability.** Each miss is the turn-on of the 0.095 to 0.105 nA step on an idle pin
  (`overshoot_small_idle_on_pct`), the same edge that misses this row at ff_hot, ff and ss in the
  sign-off (`signoff/pending`). Each crossing lies within 0.9 points of the sign-off corner with
  the same MOS corner and temperature, so the passives and the supply move it little. The likely
  cause is the one already known: at 0.1 nA the pass device's conductance (about 3 nS) damps the
  pin loop too little at ff and at 70 C. The damped mirror, which met the row at the sign-off
  corners, was not run at the crossings.
- **mirror_burst_error at fast_hot_low.** 100 ns after the last pulse of the burst, mem has
  2.41 % less charge than the synapse sinks sent. At 1.05 us after it the error is +0.004 %, so
  the charge is late, not lost. The likely cause is the mirror's gate charge on sum, still in
  transit when the figure is taken. At this crossing a pin lifts only 12 mV when a 50 nA step
  ends (`pin_lift_mv`, against 26.6 mV at the two ss crossings), so little positive pin overshoot
  offsets that charge. The lower supply likely slows the settling too, since ff_hot, at the same
  MOS corner and temperature and 1.32 V, gave -1.62 %. The off synapses' leakage, 0.28 nA
  on the pins at this crossing against at most 16 pA at the others, is taken before the burst and
  subtracted as a constant, and may also weigh on the figure.

## Not run

- The trim, main, burst, sweep and supply benches. The charge-to-fire rows (`q_fire_trimmed`,
  `q_fire_pvt`, `four_inputs`, `four_inputs_after_idle`, `search_after_hold`), the sweep rows,
  the supply current and the idle and burst spike counts are therefore not known at the
  crossings. With crossed passives the membrane MIM moves by 10 % against the MOS corner, which
  bears directly on the charge to fire.
- Mismatch: `--samples 0` leaves out every row with samples.
- The skewed MOS corners (sf, fs), and the passives crossed at the other ends of supply and
  temperature (ss MOS with bcs at 0 C, ff MOS with wcs at 70 C).
- Any extracted netlist. No layout is drawn.
- Reruns. Each figure is from one run.

## Figures

Each figure that a bench printed, at each crossing, with the row that would judge it (rows of
`signoff/neuron.limits.toml` and `signoff/neuron.toml` without samples). A figure with no unit in
its name is in the unit that ngspice prints, given in parentheses. Where a measure is printed
more than once in a run (the detector's switching point, one a code), the range is given.

### leak

| figure | row, limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `i_min_na` | leak_low, at least 0.7 nA | 0.8942 met | 1.0969 met | 0.92839 met | 0.95401 met |
| `i_max_na` | leak_high, at most 1.3 nA | 0.92498 met | 1.1653 met | 0.98396 met | 0.99034 met |

### mirror

| figure | row, limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `iout_idle` (A) | no row | 3.7908e-10 | 8.4857e-10 | 4.052e-10 | 4.4566e-10 |
| `ipins_idle` (A) | no row | 4.4835e-13 | 2.7622e-10 | 4.2704e-12 | 1.5742e-11 |
| `vlines_0` (V) | no row | 1.5062 | 2.8634 | 2.0072 | 3.2084 |
| `qout_end` (C) | no row | 1.9039e-13 | 1.679e-13 | 1.7508e-13 | 1.8951e-13 |
| `qpins_end` (C) | no row | 1.9082e-13 | 1.6793e-13 | 1.7656e-13 | 1.898e-13 |
| `vlines_end` (V) | no row | 1.5566 | 2.8183 | 2.0295 | 3.2197 |
| `qout_late` (C) | no row | 1.9334e-13 | 1.7258e-13 | 1.7913e-13 | 1.931e-13 |
| `qpins_late` (C) | no row | 1.9122e-13 | 1.6951e-13 | 1.7762e-13 | 1.9046e-13 |
| `vlines_late` (V) | no row | 1.5644 | 2.8489 | 2.0501 | 3.2324 |
| `pin_idle` | no row | 0.37654 | 0.71585 | 0.50181 | 0.8021 |
| `pin_start` | no row | 0.37655 | 0.71589 | 0.50182 | 0.80212 |
| `q_sent_fc` | no row | 188.29 | 169.31 | 175.43 | 189.19 |
| `burst_error_pct` | mirror_burst_error, at least -2, at most 2 % | 0.48131 met | -2.4121 **missed** | -0.9268 met | -0.57427 met |
| `burst_late_error_pct` | no row | 1.8512 | 0.0037163 | 1.1428 | 1.0973 |
| `pin_drift_mv` | no row | -0.0172 | -0.0356 | -0.018 | -0.0171 |
| `idle_error_na` | mirror_idle_error, at most 0.1 nA | 0.017566 met | 0.068831 met | 0.03523 met | 0.024173 met |
| `supply_na` | no row | 25.828 | 35.879 | 28.149 | 30.571 |
| `gain_min` | no row | 0.99654 | 0.99715 | 0.9975 | 0.99581 |
| `gain_max` | no row | 1.0038 | 1.0058 | 1.0045 | 1.0046 |
| `gain_error_pct` | mirror_gain_error, at least -2, at most 2 % | 0.38351 met | 0.58002 met | 0.45045 met | 0.46443 met |
| `pin_50_v` | no row | 0.36647 | 0.67336 | 0.48201 | 0.77671 |
| `pin_200_v` | mirror_pin_headroom, at least 0.3 V | 0.36013 met | 0.64651 met | 0.46819 met | 0.75313 met |
| `overshoot_small50_on_pct` | no row | 0.4189 | 0.1988 | 0.3116 | 1.926 |
| `overshoot_small50_off_pct` | no row | 0 | 0 | 0 | 0 |
| `overshoot_small200_on_pct` | no row | 9.427e-05 | 0.00544 | 0.0005314 | 0.01382 |
| `overshoot_small200_off_pct` | no row | 0.003843 | 0 | 0.005864 | 0.002459 |
| `overshoot_step50_on_pct` | no row | 0.00223 | 0.001116 | 0.00201 | 0.0003351 |
| `overshoot_step50_off_pct` | no row | 0 | 0 | 0 | 0 |
| `overshoot_small_idle_on_pct` | no row | 0.001954 | 18.19 | 10.23 | 12.31 |
| `overshoot_small_idle_off_pct` | no row | 0.05314 | 0.07337 | 0 | 0 |
| `pin_dip_mv` | no row | 72.88 | 49.25 | 77.5 | 58.5 |
| `pin_lift_mv` | no row | 26.61 | 12 | 26.68 | 15.07 |
| `pin_move_mv` | no row | 7.711 | 29.53 | 14.89 | 22.57 |
| `pin_overshoot_pct` | pin_loop_stability, at most 10 % | 0.4189 met | 18.19 **missed** | 10.23 **missed** | 12.31 **missed** |

### detector

| figure | row, limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `switch_v` (V) | no row | 0.50586 to 0.51131 | 0.29326 to 0.29992 | 0.47262 to 0.47894 | 0.32399 to 0.32904 |
| `detector_runs` | no row | 1 | 1 | 1 | 1 |
| `i_max_na` | detector_current, at most 30 nA | 22.7 met | 28.32 met | 23.75 met | 26.15 met |
| `worst_code` | no row | 0 | 1 | 0 | 1 |
| `rest_offset_mv` | no row | 8.79 | 9.05 | 7.33 | 4.98 |

### pulse

| figure | row, limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `pulse_runs` | no row | 1 | 1 | 1 | 1 |
| `width_ns` | pulse_width, at least 35, at most 75 ns | 56.57 met | 43.79 met | 50.76 met | 62.93 met |
| `spikes_per_crossing` | spikes_per_crossing, at least 1, at most 1 | 1 met | 1 met | 1 met | 1 met |
| `latch_q_after_v` | no row | 0.0001215 | 2.865e-06 | -2.058e-07 | 8.525e-08 |

### powerup

| figure | row, limit | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `out_peak_v` | powerup_no_pulse, at most 0.12 V | 0.023569 met | 0.021351 met | 0.022507 met | 0.015438 met |
| `v_mem_v` | powerup_membrane, at most 0.05 V | 3.2177e-06 met | 3.659e-06 met | 1.6473e-05 met | 1.0578e-06 met |
| `v_mem_late_v` | powerup_membrane_late, at most 0.05 V | 0.00030554 met | 0.018193 met | 0.0010046 met | 0.0041651 met |
| `hold_release_s` (s) | no row | 2.9146e-05 | 2.2943e-05 | 2.7695e-05 | 2.5551e-05 |
| `hold_release_us` | no row | 19.146 | 12.943 | 17.695 | 15.551 |

# Keeper contention on a released bus bit

## Design

The plan first made the bus keeper on each Z a shd_skinv_hi that reads Z and a shd_tinv that drives it back while OE is low. This run showed that keeper stalling a takeover, and the plan now feeds back through shd_keep, a weak long-channel cell ("Design review of the SHARD plan", finding 12). shd_tinv must come within 1.10 of sg13g2_einvn_2's delay, so it has about einvn_2's drive, and the unit leg has about the drive of sg13g2_ebufn_2. A keeper that strong fights any driver that takes over a released bit, and the fight can stop short of the point where shd_skinv_hi switches (0.62 to 0.81 V over the fifteen points, "SHARD architecture", Corner sensor).

Neither keeper cell is drawn yet, so the bench uses kit cells in their place.

| part | stand-in in the bench |
|---|---|
| unit leg | sg13g2_ebufn_2, enabled at 1 ns, and the unit leg's own output devices from the leg sizes (PMOS 1.5 um in two fingers, NMOS 0.74 um, L = 0.13 um) |
| shd_tinv | sg13g2_einvn_2, enabled throughout |
| shd_skinv_hi | sg13g2_inv_1 |

sg13g2_inv_1 switches at 0.61 V at tt and 27 C, near mid-rail and lower than a high-skew stage would, so a closed loop with it favours the takeover. We therefore also run each keeper frozen, with the feedback input held where it sits before the reader switches. The frozen level is what a shd_skinv_hi would see, and a level below its switching point sticks.

The fix we tried is a separate feedback inverter of long narrow devices, an NMOS of 0.15 by 2 um and a PMOS of 0.30 by 2 um. We judged "a tenth" by the current that each side gives into a bit held at VDD/2 with its gate fully on, against the driver side it fights. The keeper's NMOS fights the driver's pull-up and its PMOS fights the driver's pull-down.

Every Z carries 0.25 pF.

## Run

`bench/keeper_contention.sp` runs one 60 ns transient at 1.2 V, reads every settled value at 55 ns and then sweeps the reader's input for its switching point. The deck sets no corner or temperature of its own. The runner in `gen/sim.tcl` writes the model, corner, temperature and supply lines above it and runs it in its own folder with PDK=ihp-sg13g2, the kit's .spiceinit and one thread. The deck prints `name = value` lines, which the runner reads.

To see whether the fix holds away from tt, `make keeper-sweep` runs the same deck through `bench/keeper_sweep.tcl` at each of the five cornerMOSlv corners and -40, 27 and 125 C, and writes every figure of the fifteen points to build/keeper_sweep/points.csv. Those figures are marked as the fifteen points.

## Results at tt and 27 C

All figures in this section come from `bench/keeper_contention.sp` at tt, 27 C.

| side, output held at VDD/2 | current |
|---|---|
| sg13g2_ebufn_2 pull-up | 193 uA |
| sg13g2_ebufn_2 pull-down | 279 uA |
| unit leg output PMOS | 261 uA |
| unit leg output NMOS | 253 uA |
| sg13g2_einvn_2 pull-down | 279 uA |
| sg13g2_einvn_2 pull-up | 193 uA |
| weak feedback pull-down | 9.7 uA |
| weak feedback pull-up | 5.0 uA |

| keeper side over the driver side it fights | against ebufn_2 | against the unit leg |
|---|---|---|
| einvn_2 pull-down over pull-up | 1.44 | 1.07 |
| weak pull-down over pull-up | 0.050 | 0.037 |
| weak pull-up over pull-down | 0.018 | 0.020 |

| driver | keeper | reader | settled Z | supply current of the fight |
|---|---|---|---|---|
| ebufn_2 rising | einvn_2 | inv_1 | 0.284 V | 211 uA |
| ebufn_2 rising | einvn_2 | frozen | 0.284 V | 211 uA |
| unit leg PMOS rising | einvn_2 | frozen | 0.529 V | 272 uA |
| ebufn_2 falling | einvn_2 | inv_1 | 0.000 V | 0.55 nA |
| ebufn_2 rising | weak | inv_1 | 1.200 V | 0.39 nA |
| ebufn_2 rising | weak | frozen | 1.181 V | 10.8 uA |
| unit leg PMOS rising | weak | frozen | 1.186 V | 10.8 uA |
| ebufn_2 falling | weak | inv_1 | 0.000 V | 0.59 nA |

From TE_B falling to Z crossing VDD/2, ebufn_2 alone rises in 751 ps, and against the weak keeper it rises in 786 ps and falls in 581 ps.

For the hold check, the output devices of two released shd_tbuf3, this stack's and another's, sit on a released bit with their gates at the rails that turn them off. A bit held low rises by 48 uV while the keeper sinks 1.3 nA, and a bit held high falls by 23 uV while it sources 0.34 nA.

## Results over the fifteen points

| figure | range | extreme point |
|---|---|---|
| Z, ebufn_2 against frozen einvn_2 | 0.22 to 0.51 V | sf, 125 C |
| Z, unit leg PMOS against frozen einvn_2 | 0.38 to 0.77 V | sf, 125 C |
| supply current of those two fights | 0.17 to 0.34 mA | ff, -40 C |
| weak keeper side over ebufn_2 side | 0.014 to 0.073 | fs, -40 C |
| weak keeper side over unit leg side | 0.016 to 0.053 | fs, -40 C |
| Z, ebufn_2 or unit leg PMOS against frozen weak keeper | 1.175 to 1.191 V | fs, -40 C |
| rise delay against weak keeper over delay alone | 1.034 to 1.062 | fs, -40 C |
| released bit held low, rise of Z | up to 17 mV, 290 nA sunk | ff, 125 C |
| released bit held high, fall of Z | up to 5 mV, 59 nA sourced | ff, 125 C |
| inv_1 switching point | 0.57 to 0.64 V | |

## Reading

- The case holds. At tt and 27 C a keeper of einvn_2's drive pulls down harder than either driver pulls up, and Z stops at 0.28 V against ebufn_2 and at 0.53 V against the unit leg. Both are below 0.62 V, the lowest switching point of a shd_skinv_hi anywhere, so the bit sticks with 0.21 to 0.27 mA flowing for as long as both drive.
- Against ebufn_2 the frozen level stays at or below 0.51 V at all fifteen points. Against the unit leg it reaches 0.63 to 0.77 V at ff and sf, inside the high-skew range, so there the outcome rests on the drawn stage's switching point at that corner. The fix does not depend on that.
- With the inv_1 reader closed around it, the einvn_2 keeper lost only at ff and sf at 125 C, because inv_1 switches lower than a high-skew stage would.
- The fault is one-sided. A driver that pulls a high bit down beats einvn_2's stacked PMOS and Z reaches 0 V.
- The weak feedback stays below a tenth of the side it fights at every point, the most being 0.073 of ebufn_2's pull-up at fs and -40 C. A frozen weak keeper still lets Z reach at least 1.175 V, above any high-skew switching point. It costs 3 to 6 % of rise delay at 0.25 pF while it lasts, and it holds a released bit within 17 mV of its rail at ff and 125 C.

The rule that the bus keeper takes from this, and the release bench check that goes with it, are in "Parts not built yet", sections Bus keeper and Release bench.

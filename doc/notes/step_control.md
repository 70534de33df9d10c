# Step control of the loop runs

Every run that closes the loop (convert's two runs, line_mismatch and make sequences) caps ngspice's step at 25 ps and holds it finer in two windows around each reference edge, with the corners of a PWL source on a node of its own (listra/step.py). Each corner is a breakpoint. ngspice lands on it exactly and restarts from a tenth of the smaller of its last step and the gap to the next corner, so with corners every 10 ps the step inside the window stays between about 0.4 and 5 ps.

| Window | From | To | Corners every |
|---|---|---|---|
| reference | the reference source's edge | 280 ps after it | 20 ps |
| PFD | 100 ps before the buffered ph0 edge | 450 ps after it | 10 ps |

Until commit 9a8f962 the cap was 50 ps and the PFD window ran from 200 ps before to 500 ps after the buffered ph0 edge; the last two sections say why both changed.

The buffered ph0 edge comes 500 to 630 ps after the reference edge, depending on the corner (REFERENCE_DELAY_PS in listra/step.py, from development runs of the DLL near lock, schematic). The convert and sequences benches write the corners out in Python. Plain decks include benches/step_window.spice, which listra/step.py generates, and set reference_at and ph0_at. After each loop run the bench checks that every edge of upq and dnq in the settled periods lies inside the PFD window, and fails if one does not.

## Why the whole period is not capped

A 50 ps cap leaves the PFD's 75 to 130 ps pulses on two or three time points, and the pump's charge per period then scatters by as much as 30 ps of phase error (doc/notes/ff_cold_wander.md). A global cap fine enough to converge costs too much for the whole macro: at 10 ps the lock run took 2.3 times as long, and the whole macro, estimated at review, about 66 CPU minutes a corner. With the windows the lock run of 449 ns took 13.0 CPU minutes at tt and 13.7 at ff_cold (PFD window alone, run alone on the machine), against about 9 at the 50 ps cap and about 24 at a 10 ps cap scaled to the same length.

## The reference buffer needs its own window

The first control had only the PFD window. On the pump charge bench (benches/pump_charge.sp, which feeds the PFD through two reference buffers and phase buffers, as ph0 reaches it) that control missed the 2 ps step by up to 2.6 ps of phase at ff_cold, and a global 10 ps cap by 1.4 ps (development copies of the bench with the control runs alone, schematic/ff_cold). The ref and fb edges moved against each other by a few picoseconds before they reached the PFD. The squaring inverters and the cross-coupled stage of the reference buffer switch within 30 ps of the source's 50 ps edge, and at the coarse step their delay depends on where the time points fall.

| Control on the pump charge bench (ff_cold) | Largest gap to the 2 ps step |
|---|---|
| 50 ps cap | 49 ps |
| 10 ps cap | 1.4 ps |
| PFD window only | 2.6 ps |
| PFD window from 350 ps before ph0 | 2.7 ps |
| one window from the reference edge to 500 ps after ph0 | 0.25 ps |
| reference window every 20 ps and PFD window every 10 ps | 0.29 ps |

The last line became the control, with the 50 ps cap and the PFD window from -200 to 500 ps; the same bench in CI then gave 0.29 ps at ff_cold and about 0.5 ps at ff_hot (signoff sim, schematic), against the row's 1 ps. In the DLL the ph0 path holds the same reference buffer, so the reference window is needed there too.

## Measuring the pump's charge

The first version of the bench held vctrl with a source and integrated the source's current over four periods. That figure disagreed between controls by several femtocoulombs at every offset, because ngspice drops to first-order integration after every breakpoint while `meas ... integ` sums the currents by the trapezoidal rule, and every element edge kicks vctrl through the starving gates. The bench now leaves vctrl on the pump's own loop capacitor and takes the move of its mean over one period to the same period four periods later. That is the charge that the loop itself integrates, and the two controls then agree.

## Cost

The windows add about 87 corners a period, each of which costs four or five time points, so a locked period takes about three times the points of the 50 ps cap but only about 1.5 times its CPU time, since short steps need fewer Newton iterations. The CPU time of each bench under this control is in doc/cpu_time.rst.

## Where the time points go, and cheaper windows

In the last eight periods of the tt lock run of the CI of 58b2233 a period took 457 time points: 310 in the PFD window (700 ps, a mean step of 2.3 ps), 69 in the reference window (280 ps) and 78 in the other 3 ns. So the windows, not the 50 ps cap, set the cost of a loop run, and a shorter window saves in proportion. In that run the PFD's flip-flop outputs upq and dnq rose 205 to 211 ps after the buffered ph0 edge and fell 309 to 311 ps after it, so the charge is delivered from about 200 to 450 ps, and the phase buffers' edges that set the PFD's inputs lie before 0.

Development copies of the pump charge bench with narrower windows (schematic, run beside other simulations; ff_hot was run for two of the three lines that met the row at ff_cold):

| PFD window around the buffered ph0 edge | Reference window | Largest gap to the 2 ps step, ff_cold | ff_hot | Time points over the 33 ns run at ff_cold |
|---|---|---|---|---|
| -200 to 500 ps (the control, CI of 58b2233) | 0 to 280 ps | 0.29 ps | 0.45 ps | 3868 |
| -100 to 450 ps | 0 to 280 ps | 0.34 ps | 0.72 ps | 3355 |
| 0 to 450 ps | 0 to 280 ps | 4.68 ps | not run | 3019 |
| -200 to 400 ps | 0 to 280 ps | 0.29 ps | not run | 3520 |
| -100 to 400 ps | 0 to 200 ps | 0.41 ps | 2.22 ps | 3057 |

A window that starts at the buffered ph0 edge misses the row by far, so the 100 ps before it, where the phase buffers switch, must stay fine, and the last line, a fifth fewer points, misses at ff_hot. The second line meets the row at both corners with 13% fewer points and less margin (0.72 ps against 1 ps).

## The coarse cap and the slot DNL

The slot DNL at ff_cold moved by 2.09 ps between the fine step and half of it under the 50 ps cap (make convergence at 60c002b), in the slot ph2 to ph3, whose edges fall between the windows. The first run alone at ff_cold with the cap at 25 ps (lock.sp's tran line, development copy, schematic) gave the last two lines; the first two are convert's first run in that table:

| Cap | Fine step | Static phase error | Slot DNL | Slot INL | Lock time |
|---|---|---|---|---|---|
| 50 ps | 10 ps | +2.92 ps | 5.07 ps | 6.48 ps | 104.5 ns |
| 50 ps | 5 ps | +3.08 ps | 7.16 ps | 6.17 ps | 104.5 ns |
| 25 ps | 10 ps | +2.98 ps | 4.74 ps | 6.01 ps | 104.5 ns |
| 25 ps | 5 ps | +3.04 ps | 4.75 ps | 6.00 ps | 104.5 ns |

At 25 ps the DNL moves by 0.01 ps when the fine step halves, which points at the 50 ps cap as the cause of the move. The slot's edges are read by interpolating between time points, and on a 50 ps step that reading depends on where the points fall.

## The present control: 25 ps cap, PFD window from -100 to 450 ps

A 25 ps cap alone adds time points, so the cap and the narrower PFD window were tried together. Each line below is the pump charge bench's control run alone (its nine offsets, without its 2 ps reference run), on development copies of the CI's decks of 823612c, compared with the 2 ps values that the CI of 823612c printed for the same offsets (schematic; six or seven runs at a time on eight cores, so the CPU times compare only roughly):

| Variant | Cap | Reference window, corners every | PFD window, corners every | Gap to the 2 ps step, ff_cold | ff_hot | Points a run, ff_cold | CPU s, ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| A (the control until 9a8f962) | 50 ps | 0 to 280 ps, 20 ps | -200 to 500 ps, 10 ps | 0.32 ps | 0.36 ps | 3877 | 185 | 196 |
| B | 25 ps | 0 to 280 ps, 40 ps | -100 to 450 ps, 20 ps | 1.97 ps | 0.98 ps | 2613 | 164 | 136 |
| C | 25 ps | 0 to 280 ps, 20 ps | -100 to 450 ps, 20 ps | 1.09 ps | 0.89 ps | 2843 | 159 | 149 |
| D | 50 ps | 0 to 280 ps, 40 ps | -100 to 450 ps, 20 ps | 1.85 ps | 1.06 ps | 2120 | 134 | 143 |
| E | 25 ps | 0 to 280 ps, 20 ps | -100 to 0 and 350 to 450 ps at 20 ps, 0 to 350 ps at 10 ps | 0.31 ps | 0.51 ps | 3495 | 189 | 186 |
| F | 25 ps | 0 to 280 ps, 40 ps | -100 to 450 ps, 15 ps | 2.80 ps | 0.59 ps | 2928 | 172 | 169 |
| G (chosen) | 25 ps | 0 to 280 ps, 20 ps | -100 to 450 ps, 10 ps | 0.30 ps | 0.53 ps | 3848 | 164 | 161 |
| H | 50 ps | 0 to 280 ps, 20 ps | -100 to 450 ps, 10 ps | 0.28 ps | 0.65 ps | 3364 | 151 | 147 |
| I | 25 ps | 0 to 280 ps, 20 ps | -200 to 500 ps, 10 ps | 0.30 ps | 0.37 ps | 4342 | 176 | 170 |

Corners every 20 ps in the PFD window miss the row's 1 ps (B, C, D), and so do corners every 15 ps at ff_cold (F). With corners every 10 ps, the narrower window and the 25 ps cap (G) take as many points as the old control and meet the row at both corners; H would be cheaper but keeps the cap that moved the DNL. The CPU time of a run hardly follows its points: a corner's short steps need few Newton iterations, so the windows cost less than their share of the points, and coarser windows save at most a quarter of a run.

In the CI of 823612c the PFD's flip-flop outputs upq and dnq switched, in the last eight periods of convert's first run, from 166 to 248 ps after the buffered ph0 edge at ff_cold, 169 to 259 at ff_hot, 213 to 319 at tt, 263 to 400 at ss_hot and 285 to 416 at ss_cold. Every one lies inside the new window, which each loop bench checks. At ss_cold, though, the pump's switches, which follow upq and dnq, may still be switching after 450 ps, where the step is held only by the 25 ps cap (their timing there was not read). Under the old control the same held after 500 ps on the 50 ps cap. The convergence table is taken at tt and ff_cold, where the pulses are shortest; the ss corners are not in it.

Under this control `make convergence` (doc/convergence.rst, commit 9a8f962, schematic) moves every DLL and whole-macro figure at tt and ff_cold by at most 0.11 ps when the fine step halves; the slot DNL at ff_cold moves by 0.06 ps (4.25 against 4.31 ps), against 2.09 ps under the 50 ps cap. The pump charge bench through `signoff sim` on 9a8f962 gives 0.31 ps at ff_cold and 0.61 ps at ff_hot. The CPU time of each bench in CI is in doc/cpu_time.rst.

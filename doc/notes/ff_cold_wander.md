# Phase error wander at ff_cold

The loop runs now take a step control that resolves the PFD and the pump (doc/notes/step_control.md), under which ff_cold locks without a cycle. What follows is the cause as it was found with the 50 ps cap.

At ff_cold the lock bench's phase error never settled. It moved by up to +-15 ps from one reference period to the next until the end of the run, entered the post script's 10 ps band only after locked had risen, and the row locked_after_lock failed there. The other four corners settled. The cause is not in the circuit but in the bench: ngspice's time step is capped at the 50 ps print step, which resolves the PFD's 75 ps pulses at ff_cold in two or three points. With the step capped at 10 ps the loop settles at ff_cold to a fixed phase error and passes every lock row, but the lock run then costs 2.3 times the CPU time, so the benches in CI keep the 50 ps cap for now and locked_after_lock stays pending at ff_cold.

## What was seen

We ran the lock deck as committed at ff_cold with more nodes saved (run base_ffc: a development copy of benches/lock.sp, schematic, 472 CPU seconds). It gave a lock time of 208.5 ns, a phase error of +0.9 ps over the last eight periods and locked 7.9 periods before the lock time. From about 250 ns on, the error repeats every four periods:

| Period at | Phase error | upq width | dnq width | vctrl | Charge into vctrl through the up switch | Charge out through the dn switch | Peak of dump |
|---|---|---|---|---|---|---|---|
| 273.5 ns | +2.3 ps | 87.7 ps | 80.4 ps | 878.75 mV | 6.85 fC | 5.59 fC | 888 mV |
| 277.5 ns | +5.5 ps | 89.2 ps | 75.9 ps | 878.96 mV | 5.98 fC | 5.04 fC | 884 mV |
| 281.5 ns | -0.7 ps | 84.3 ps | 81.1 ps | 879.13 mV | 6.18 fC | 5.29 fC | 892 mV |
| 285.5 ns | -4.1 ps | 74.4 ps | 78.4 ps | 879.29 mV | 3.07 fC | 6.26 fC | 961 mV |

vctrl is taken 1.5 ns before each reference edge, and the charges are the integrals of the two steering switches' drain currents over the period. Three periods each leave about +1 fC on vctrl, whatever their phase error between -0.7 and +5.5 ps, and the fourth takes 3.2 fC off. The net charge is not a falling function of the phase error but flat, with a step in it, so the loop has no fixed point and runs in a cycle around the step.

Per period, nothing else moves first. The supply's mean is 1889.10 to 1889.11 mV in every period, and the pump's bias nodes nb and pb stay within 0.2 mV. vbp follows vctrl through the replica (508.6 to 508.9 mV, falling as vctrl rises), and dump jumps to 961 mV only in the period in which the up current goes to it instead of to vctrl. The widths of upq and dnq follow the phase error in sign. What breaks first is the charge that the switches pass for a given pulse.

The time points show why. Through a PFD pulse, from upq rising to the switches settled, some 300 ps, ngspice took steps of 30 to 50 ps, about nine points in all. In the period at 161.5 ns dnq was high for 67.5 ps, but the dn switch's gate was computed at only one point above 0.7 V (1.03 V), and the dn switch passed no charge at all. Where the few points fall decides how much of each pulse reaches vctrl. At tt the pulses are about 100 ps wide and the loop happens to find a fixed point, but its steps there are as coarse (35 to 50 ps).

## Charge per period against phase

A development deck isolates the effect: the PFD, pump and dump buffer at ff_cold with vctrl held at 0.879 V by a source, vbp from a replica pair, ref and fb through phase buffers with 40 fF each, and the fb edge moved against ref. The net charge that the pump takes out of vctrl is averaged over eight periods. Each column is one cap on the time step (schematic/ff_cold; 15 offsets in 70, 142, 240 and 534 CPU seconds).

| fb less ref | 50 ps | 10 ps | 5 ps | 2 ps |
|---|---|---|---|---|
| -20 ps | +2.65 fC | +2.16 fC | +2.18 fC | +2.20 fC |
| -16 ps | +4.89 fC | +1.68 fC | +1.88 fC | +1.88 fC |
| -12 ps | +0.92 fC | +1.41 fC | +1.52 fC | +1.54 fC |
| -8 ps | +2.55 fC | +1.32 fC | +1.15 fC | +1.20 fC |
| -6 ps | +0.07 fC | +0.61 fC | +0.99 fC | +1.02 fC |
| -4 ps | +2.06 fC | +1.11 fC | +0.82 fC | +0.83 fC |
| -2 ps | +1.83 fC | +1.00 fC | +0.62 fC | +0.64 fC |
| 0 ps | +3.50 fC | +0.31 fC | +0.44 fC | +0.45 fC |
| +2 ps | +0.75 fC | +0.64 fC | +0.23 fC | +0.26 fC |
| +4 ps | +0.22 fC | +0.37 fC | +0.05 fC | +0.07 fC |
| +6 ps | -1.44 fC | -0.39 fC | -0.09 fC | -0.11 fC |
| +8 ps | +1.97 fC | -0.12 fC | -0.25 fC | -0.29 fC |
| +12 ps | -1.78 fC | -0.73 fC | -0.62 fC | -0.64 fC |
| +16 ps | -3.89 fC | -1.08 fC | -0.95 fC | -0.98 fC |
| +20 ps | -1.11 fC | -1.36 fC | -1.25 fC | -1.30 fC |

With 2 ps steps the pump's charge falls smoothly at about 0.087 fC a ps and crosses zero near +4.7 ps. At 50 ps it scatters by +-2.5 fC around that line, which is as much charge as 30 ps of phase error, and near zero it does not fall at all. 10 ps still scatters by about +-0.4 fC (some 5 ps of phase). 5 ps stays within 0.05 fC of the 2 ps curve.

## Step cap

A cap of 10 ps on the lock deck's step (`tran 50p 321n 0 10p`; the print step stays 50 ps, since wrdata writes the simulator's own points) removes the cycle. No circuit changes.

The whole lock deck at ff_cold under each step control:

| Run | Step control | Lock time | Phase error | Overlap | locked after lock | Points | CPU |
|---|---|---|---|---|---|---|---|
| base_ffc | 50 ps cap, as committed | 208.5 ns | +0.9 ps | 77.6 ps | -7.9 periods (unmet) | 8109 | 472 s |
| ffc_tmax10 | 10 ps cap | 104.5 ns | +2.9 ps | 74.0 ps | 18.1 periods | 33069 | 1101 s |
| ffc_chgtol | 50 ps cap, chgtol 1e-16 C | 104.5 ns | +3.2 ps | 73.8 ps | 18.1 periods | 25785 | 1142 s |
| fix5_ff_cold | 5 ps cap | not finished | | | | | 1765 s |

base_ffc gives the same figures as the sign-off run of d747ff2. Over the last 40 periods the error spans 2.87 to 2.98 ps with the 10 ps cap and 2.83 to 3.66 ps with the tighter charge tolerance. The tolerance costs as much CPU time as the cap and still leaves the step to the truncation-error estimate, which is what failed here, so a fixed cap is the remedy. The 5 ps cap, under which the development deck follows the 2 ps curve, had not finished the 321 ns run at signoff's 30-minute time-out for a bench. On the development deck 10 ps still scatters by about +-0.4 fC, so the locked phase error at 10 ps may still be off by a few ps; a run at 5 ps needs a longer time-out.

## Figures with the 10 ps cap

Lock bench with the 10 ps cap (`signoff sim signoff/listra.toml lock` on a copy of the tree of d747ff2 with only that line changed, schematic; runs fix_ff_cold and fix10_tt, fix10_ss_cold, fix10_ss_hot, fix10_ff_hot). These runs are outside CI. The column at 50 ps is the phase error with the old cap (sign-off run of d747ff2, schematic). Every lock row is met at all five corners.

| Corner | Phase error | At 50 ps | Overlap | Lock time | locked after lock | Slot DNL, INL | CPU |
|---|---|---|---|---|---|---|---|
| tt | +4.3 ps | -2.0 ps | 100.0 ps | 152.6 ns | 15.1 periods | 3.8, 3.8 ps | 1046 s |
| ss_cold | +7.1 ps | +2.7 ps | 122.3 ps | 208.6 ns | 13.2 periods | 5.6, 5.6 ps | 1059 s |
| ss_hot | +5.4 ps | -1.2 ps | 135.4 ps | 248.6 ns | 4.2 periods | 4.3, 4.3 ps | 1028 s |
| ff_cold | +2.9 ps | wanders | 74.0 ps | 104.5 ns | 18.1 periods | 4.7, 5.8 ps | 998 s |
| ff_hot | +3.4 ps | +8.8 ps | 87.1 ps | 124.5 ns | 18.1 periods | 3.6, 3.6 ps | 969 s |

The finer step moves the static phase error by 4 to 7 ps at every corner, up at four of them and down at ff_hot, so the coarse step biased it at the corners that settled as well.

## Why CI keeps 50 ps

The lock run went from 7 to 17 CPU minutes at tt with the 10 ps cap. convert's first run is the lock deck, so every convert run would grow by the same 9 to 10 minutes, and the whole macro's second run, which cycles at ff_cold as well (conversion phase error -31 ps, README), would need the same cap at several times its present 24 to 34 CPU minutes. CI is already over the plan's CPU budget (signoff/pending, cpu_budget), so the cap waits for a cheaper whole-macro run. Until then the lock rows in the README come from the 50 ps cap, whose static phase error differs from the 10 ps one by 4 to 7 ps.

## What this leaves open

Every lock run in doc/notes/pump_margin.md, doc/notes/pfd_release_corners.md and the notes before them ran with the 50 ps cap. The cycles seen there at tt and ss_cold with the timed switch drivers, and the judgement of those drivers, may come from the same effect; they were not run again. The line_mismatch bench also runs the locked loop with the 50 ps cap, and its samples' phase errors were not run again. A run at 5 ps needs a time-out longer than 30 minutes.

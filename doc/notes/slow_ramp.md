# Slow supply ramp at tt

`make ramp` runs the lock deck at tt with vdda, rst_n and arm rising together over 2 us, under the loops' step control (doc/notes/step_control.md), and ends at 2201 ns. It shows that the lock point does not depend on how the supply rose. With a plain 50 ps cap and no windows the same ramp had settled at +32.6 ps (design review, C1).

| Figure | 2 us ramp | 10 ns ramp (convert's first run) |
|---|---|---|
| Static phase error, last eight periods | +4.39 ps | +4.38 ps |
| Slot DNL, INL | 4.41, 4.41 ps | 4.41, 4.41 ps |
| locked rises | 1790 ns, vdda 1.61 V | 15.1 periods after lock |
| Largest phase error after locked rose | 16.8 ps | |
| locked falls | never | never |

Both columns are schematic/tt under the present control (25 ps cap, doc/notes/step_control.md). The ramp column is the run of `make ramp` on commit 9a8f962, 82 minutes of wall time beside five other simulations; the other is convert's first run at the 10 ps fine step in `make convergence` on the same commit. Under the control before (50 ps cap, PFD window from -200 to 500 ps, commit 60c002b) the same ramp gave +4.48 ps against +4.50 ps after the 10 ns ramp, and locked rose at 1790.3 ns, 1.61 V, with 18.9 ps the largest error after it.

The first run of the ramp, on 60c002b, stopped with "locked never rises", because the lock measure looks for locked's rise after the supply reaches 90%, and on this ramp locked had risen at 1.61 V. The ramp has its own measure (listra.lock.measure_ramp), whose figures above come from each run's waveforms. `make ramp` ends with make's error because signoff sim judges the convert bench's rows of the whole macro, which the lock run alone does not print; the figures above are in build/ramp/spec/convert/tt/command.log.

The loop follows the supply while it rises. In the run on 60c002b the phase error grew from 5.6 to 18.9 ps between 1.8 and 2.0 us as vdda climbed the last 180 mV, and settled within 50 ns of the ramp's end; on 9a8f962 its largest value after locked rose was 16.8 ps. locked is high through that, since the detector still reads the fundamental. That it rises while the error is still changing is the lock flag's known weakness (design review C2, signoff/pending locked_quarter_slot).

The ramp runs at tt only. The other four corners are not run (signoff/pending, slow_ramp).

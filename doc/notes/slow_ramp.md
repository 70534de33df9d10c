# Slow supply ramp at tt

`make ramp` runs the lock deck at tt with vdda, rst_n and arm rising together over 2 us, under the loops' step control (doc/notes/step_control.md), and ends at 2201 ns. It shows that the lock point does not depend on how the supply rose. With the 50 ps cap the same ramp had settled at +32.6 ps (design review, C1).

| Figure | 2 us ramp | 10 ns ramp (convert's first run) |
|---|---|---|
| Static phase error, last eight periods | +4.48 ps | +4.50 ps |
| Slot DNL, INL | 4.81, 6.06 ps | 4.82, 6.06 ps |
| locked rises | 1790.3 ns, vdda 1.61 V | 15.1 periods after lock |
| Largest phase error after locked rose | 18.9 ps | |
| locked falls | never | never |

Both columns are schematic/tt. The ramp column is the run of `make ramp` on commit 60c002b (69 CPU minutes), the other the convert run of `make convergence` at the 10 ps step. The first run stopped with "locked never rises", because the lock measure looks for locked's rise after the supply reaches 90%, and on this ramp locked had risen at 1.61 V. The ramp now has its own measure (listra.lock.measure_ramp), whose figures above come from that run's waveforms.

The loop follows the supply while it rises. Between 1.8 and 2.0 us the phase error grows from 5.6 to 18.9 ps as vdda climbs the last 180 mV, and it settles within 50 ns of the ramp's end. locked is high through that, since the detector still reads the fundamental. That it rises while the error is still changing is the lock flag's known weakness (design review C2, signoff/pending locked_quarter_slot).

The ramp runs at tt only. The other four corners are not run (signoff/pending, slow_ramp).

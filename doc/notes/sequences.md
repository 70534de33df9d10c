# Whole-macro sequences

`make sequences` runs the whole macro at tt (every analog block as transistors, the logic in Icarus through d_cosim) through the input sequences that the convert bench's four pairs never meet. It is the convert bench with its other schedule (`signoff sim signoff/listra.toml convert -D convert_run=sequences --corner tt`, listra/sequences.py and benches/sequences.sp), and it is not part of CI, because it costs over an hour of CPU time.

## Starts right after ready

The bench has no way to know in advance when ready rises, so it makes the start from ready itself. A buffered copy of the ready pin runs through a matched 0.5 ns line, and that copy, while a gate source allows it, is the start. The same edge 9.7 ns later is the stop. Every ready that the trigger sees is therefore followed 0.5 ns later by a start, which is the earliest a user would send one.

## Runs

The first run starts the whole macro from power-up, with both supplies and rst_n ramped from 0 over 10 ns, and lasts 310 ns. The trigger is always open, so the first start follows the first ready, and every conversion is followed by the next as soon as ready rises again. The run checks that ready never rises before locked, that every code lies within one slot (250 ps) of its interval, and that every start that had ten periods left in the run ended in done.

The second run starts from the lock run's state, as convert does, and takes the sequences below in turn. Times are from the start of the run, where a reference edge begins.

| Time | Sequence | Expected |
|---|---|---|
| 0 | rst_n pulsed low for 0.1 ns, trigger open until 30 ns | ready, then a start 0.5 ns later and its code |
| 66.05 ns | a start, rst_n low for 0.1 ns at 70 ns, the stop at 75.75 ns | no done for it, and ready back after the reset |
| 84 ns | trigger open until 100 ns | a start right after that ready, and its code |
| 140.05 ns | a lone stop | ready held, no done |
| 150.05 ns | two starts 3 ns apart, then a stop at 160.05 ns | the code of the first start to the stop |

The reset pulses are 0.1 ns, too short to discharge the bias's release timer, so the loop stays locked and the run stays short. A reset long enough to restart the DLL is the power-up run's case.

Each run prints its count of wrong outcomes (power_up_wrong_outcomes and reset_wrong_outcomes).

## Not run

The overflow of a start with no stop needs 260 periods (1.04 us) of the whole macro, about 90 CPU minutes at tt, and is left out. The logic testbench covers it (doc/notes/logic.md).

## Results

The first run at tt (`make sequences` on the tree of e1b9586, schematic) did not finish its power-up run: signoff stopped the bench at its 150-minute time-out, with the machine shared with CI and other runs for most of that time. The same deck cut to its first 5 ns took 72 CPU seconds, 38 of them set-up, so about 7 CPU seconds a nanosecond, and the same with the trigger's two lines replaced by resistors. The slowdown therefore comes later in the run, and its cause is not found yet. No outcome of these sequences is recorded so far; signoff/pending keeps the item open.


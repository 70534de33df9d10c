# Edge catch

An edge catch is one positive-edge flip-flop clocked by the start or stop input. Its data is en OR q, so after the first rising edge of in that finds en high, q stays high until arm falls, whatever en does later. arm low clears the flip-flop. The start catch has en tied to vdda. The stop catch takes the start catch's q as en, so no clock stands between the start and the moment the stop can be caught, and a stop before the start samples en low and is ignored. Both catches are the same cell with the same load (a stagger chain), so their delays cancel in the interval.

| Port | Direction | Description |
|---|---|---|
| in | input | start or stop edge |
| arm | input | from the logic, high to catch, low to clear |
| en | input | vdda for the start catch, the start catch's q for the stop catch |
| q | output | caught edge, drives a stagger chain |
| vdda, vss | supply | timing supply and ground |

## Results

Schematic, benches/edge.sp: a start at 10.05 ns and a stop 4.1 ns later, a disarm and re-arm, a stop at 25 ns before a start at 28 ns, and a stop at 33 ns. Inputs come through 50 ohm with 50 ps edges, and each catch drives a real stagger chain.

After a further disarm and re-arm the bench runs the odd sequences, each checked at fixed times and counted apart as odd_wrong_outcomes: two starts 3 ns apart before a stop (the second start must change nothing), a lone stop (both catches must stay clear), and a start 4 ns after arm rises, where the logic raises ready, with its stop. The project's row edge_odd_sequences holds the count at 0 at every corner. At tt it is 0 (`signoff sim signoff/listra.toml edge --corner tt`, schematic); the other corners are run by CI.

| Corner | edge_ok | catch_delay_ps | pair_error_ps |
|---|---|---|---|
| tt | 1 | 241 | -1 |
| ss_cold | 1 | 314 | -2 |
| ss_hot | 1 | 314 | -2 |
| ff_cold | 1 | 190 | -2 |
| ff_hot | 1 | 196 | -2 |

pair_error_ps is the stop catch's delay less the start catch's, counted on a 1 ps grid, so it resolves 1 ps. The chains run at vctrl = 0.9 V at every corner here, which only sets their load.

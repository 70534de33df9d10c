# Whole-macro conversion bench

The convert bench (`python3 -m listra.convert`) simulates the top level, circuits/listra.spice, with every analog block as transistors and the logic in Icarus through d_cosim. It ramps both supplies and rst_n from zero over 10 ns, lets the DLL lock from power-up, and from 280 ns on, once the loop has settled at every corner (doc/notes/lock_corners.md), sends the four test pairs (4.1, 9.7, 15.3 and 24.9 ns, starting 0.05, 1.3, 2.45 and 3.6 ns after a reference edge) through 50 ohm with 50 ps edges. Each pair waits for done before the next start. The bench reads each code on the rising edge of done and compares it with the interval between the start and stop crossings at the macro's pins.

## Problems met and fixed

**Operating point of the whole macro.** The first deck started from an operating point with the supplies up. ngspice fell into dynamic gmin stepping and had not finished after 10 CPU minutes (schematic/tt). The deck now skips the operating point (`uic`) and ramps the supplies from zero, which is also what the specification asks of the lock: the DLL starts from power-up.

**Print step.** A 10 ps print step limits ngspice's own step to 10 ps, and 20 ns of the whole macro took 3 CPU minutes (schematic/tt). With a 50 ps print step the phase edges still set the internal step, and the waveforms are written at the simulator's own time points, which keeps the crossings exact.

**First start lost after power-up.** In the first complete run (schematic/tt, 41 CPU minutes) ready was low at the first start and the first pair read no code. Both stagger chains put a 2.3 ns pulse on their bank 0 taps at 8.7 ns while their replica bias starts with the supply, although neither catch had fired. The logic had already raised ready at 13.2 ns, and the synchronised pulse reached its state machine at 17.2 ns and started a conversion that never had a start. The logic now waits after reset before it arms the catches and raises ready only after both taps have been low through the whole synchroniser (doc/notes/logic.md).

**Runs killed for memory.** Each kit transistor is a subcircuit whose model is built for its own width, so ngspice holds about 0.8 MB a transistor: 3.4 GB for the whole macro and 3.0 GB for the DLL with its banks. With eight such runs side by side on a 24 GB machine the kernel killed a convert run after 26 CPU minutes. `make signoff` now runs signoff with at most six simulations at once (`-j 6`).

**Start phases.** The bench's reference crosses half supply at 1.025 ns plus whole periods, and the first schedule counted start phases from 0 ns. The 4.1 ns pair then started 0.95 ns before a reference edge instead of 50 ps after it. The schedule now counts from the reference's own edges, and a test holds it there.

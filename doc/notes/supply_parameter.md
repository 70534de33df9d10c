# Decks that never used the corner's supply

The CI run of `signoff run signoff/listra.toml` failed the row latch_decisions, and with it the planted fault latch_input_width ("fails without the fault too"), although `signoff sim signoff/listra.toml latch --corner C` met the row at all five corners. The CI log shows only the end of the run, so the cause was found on a small development configuration holding the latch bench and its row: `signoff run` refuses a deck that never uses {vdd} when the corners set vdd, and every analog deck here wrote its supply as {vdda}, the parameter that the corners set to the same value. `signoff sim` does not make that check, which is why every single-bench run passed.

Fix: each analog deck now takes its supply source from {vdd}, with a comment that the corners set vdda to the same value, and the convert deck takes vccd from {vdd}. The levels inside the decks (common mode, pulse heights) still use {vdda}. The same small configuration, with the cp_buffer, pfd_release, latch, edge and cosim benches and their rows, then gave SIGNOFF PASS at all five corners (`signoff run` on a development configuration, schematic).

# Drawing module

The five layout scripts draw on one module, `layout/drawing.py`. It holds the layer table, the snap to the 5 nm grid and the `Drawing` class, whose methods draw a snapped rectangle, a label, a centred cut array, a tap strip and ring, a MIM, via stacks, a guard ring, a contacted diffusion, one half of a g5v0d10v5 cascode row and a res_high_po resistor. What is particular to a block (finger orders, buses, straps) stays in the block's script.

## XOR against the scripts before the move

`make layout-xor` builds pa_output, pa_trap and pa_bias from the scripts of the last commit before the move (`XOR_BASE`, c58830f) and from the working tree, and compares each pair with `layout/xor.py` in KLayout on one thread. It XORs every layer and datatype found in either file, compares the labels as text and position, and fails on any difference, on a missing or unreadable file and on a changed top cell or database unit. `XOR_BLOCKS` names other blocks, and `XOR_BASE` another commit.

| Step | Run | Result |
|---|---|---|
| pa_output, pa_trap and pa_bias onto the module | `make layout-xor` at f931ed9 | clean, 0 shapes differ in each block |
| via stacks, guard ring, diffusion, cascode half-row and resistor shared by pa_output and pa_driver | `make layout-xor` and `make layout-xor XOR_BASE=ad68772 XOR_BLOCKS="pa_driver pa_match"` at 7f6037d | clean in all five blocks |

A check of the check moved a label by 0.5 um, widened a gap in pa_trap and renamed pa_bias's top cell in a copy. The XOR reported 2 and 231 differing shapes and the renamed cell, and failed. A base commit that does not exist and a block missing from the base also fail. The XOR merges shapes, so an exact duplicate of a shape drawn twice would not show.

## Cut fields on half-grid points

The first move of pa_output shifted 1326 mcon cuts of the cascode rows by 5 nm, and the XOR caught it. Those fields are centred exactly on half-grid points (14.4025 um, for example). pa_output measured a field as its count times the pitch less one space, the module as its count less one times the pitch plus one size. Both are the same width, but the float that reaches the snap differs in its last bits, so it rounds the other way. `cut_array` takes `space`, which keeps the first measure, and the contacted diffusion passes it through as `mcon_space` for pa_output's rows. pa_driver's rows were drawn with the module's measure.

## Planted fault after the move

The first `.ci/run` after the move (commit c3b2f3e, on a fresh clone) failed `signoff/pa_trap.toml`, because the planted fault `tests/faults/trap_layout.patch` still held the lines of the old pa_trap script and no longer applied. The XOR had shown the GDS unchanged, but nothing had applied the patches to the moved scripts. The patch was written again on the new script, with the same slip (the met3 neck to the TRAP landing left out), and LVS catches it as before. After the mend every patch under `tests/faults/` was checked with `git apply --check` against the tree, and all six apply.

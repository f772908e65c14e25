.. ============================================================================
.. failures.rst   Design failures met on the way, with cause and fix
.. ============================================================================

Design failures
===============

Each failure below was met in a block simulation or a build of the first
cut. The corner is the one of the run that showed it.

1. Search-line edge too slow
----------------------------

A unit NAND2 into two inv4 gave 170 ps SL edges into 45 fF at slow, because
the unit NAND2 driving 7 um of gate made a slow input edge for the last
stage. Two NAND2 in parallel into three inv4 give 127 ps.

2. Word-line rise too slow
--------------------------

One NAND3 into one inv4 rose in 296 ps into 60 fF at slow. Two NAND3 in
parallel into three inv4 give 144 ps. That doubled the WLEN load inside the
decoder to 32 NAND3 inputs, so WLEN is buffered inside the decoder (inv4
into three inv4) and presents one small gate to the timing block.

3. Netlists with missing symbols
--------------------------------

Sub-cells came out as "IS MISSING" when the shell had another kit in PDK: the
kit's xschemrc then never added the project's symbol folder, and the broken
netlist stayed on disk as up to date. The Makefile now sets PDK itself,
deletes a target whose recipe fails, and rejects a netlist that names a
missing symbol.

4. Stimulus points out of order
-------------------------------

Back-to-back searches first made SE fall and rise at the same instant in the
mode stimulus, which gave PWL points out of time order. SE now stays high
when the next edge is also a search, and the stimulus class refuses a change
that comes before the previous one.

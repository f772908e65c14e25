.. ============================================================================
.. failures.rst   Design failures met on the way, with cause and fix
.. ============================================================================

Design failures
===============

Each failure below was met in a block simulation, a layout build or a
whole-macro run. The corner is the one of the run that showed it.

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

5. Miss level too high at slow
------------------------------

A block run of the bias ladder put the miss level of two series compare
devices (W 0.3 um, L 0.13 um) at 25 uA at 0.30 V at slow and 0.26 V at
cold, against about 0.12 V at typical. A reference that tracks it then puts
VTRIP at 0.54 V at slow, above the 0.35 V that the preamplifier headroom
allows at cold, and a matching line needs about 0.7 V of source compliance.
The compare devices of tcam_cell (and the copy stack in bias) are now 0.5 um
wide. A block run of one matching word, one one-bit miss and the replica
(bias included, edges through 500 Ohm) then gave VTRIP of 0.298, 0.306,
0.318, 0.291 and 0.325 V at typ, slow, cold, fast and sf, and a miss level
75 to 88 mV below VREF.

6. Sense chain with too little gain
-----------------------------------

A first ml_sense with 5 uA tails and triode loads gave a preamplifier gain
of about 2. That did not fully steer the constant-tail latch, whose
cross-coupled loop gain was close to 1, and MATCH came out wrong for both a
match and a one-bit miss at typical. That version was not kept. Its successor is described in the next entry.

7. Bias diode in strong inversion
---------------------------------

The IREF diode of W 0.8 um and L 1 um at 10 uA needs 0.87 V of VSG at
typical and 0.92 V at slow, so VBP sits only 0.16 to 0.45 V above ground and
every mirror on it needs about 0.4 V. No cascode gate below VBP is then
possible at slow. As a stopgap, VBC is held at ground by an NMOS gated by
BIAS_EN, and the match-line switches are 4 um wide to save compliance. The
fix still to be made is a lower current density in the whole source family
(diode and sources several times wider).

8. Mirror ratio off by the width offset
---------------------------------------

A 2 um copy of the 0.8 um diode gave 2.27 times the current instead of 2.5,
because the model behaves as if each width were about 0.15 um wider. The
diode was narrowed to 0.72 um, and a cascode gives it the same drain voltage
as the match-line source.

9. Trim step too small
----------------------

The first TRIM switch (2 um, about 430 Ohm) sat across 1.75 kOhm of R1 and
gave a step of only 25 to 31 mV. A 4 um switch across 2.05 kOhm gives 38 to
45 mV at every corner run (typ, slow, cold, fast and sf).

10. Reference wake-up too slow
------------------------------

22 by 22 um MIM capacitors are 0.73 pF, not 0.5 pF, and with the ladder
resistance they settled in about 200 ns at slow, over the 160 ns of the ready
count. 18 by 18 um (0.49 pF) settles in 136 ns at slow and 139 ns at cold.

11. Output latch cleared high
-----------------------------

A first output latch fed MCLR into a NOR followed by one inverter, so MCLR
forced MATCH high. The latch now stores NOT CMP and has one more inverter in
its loop, and MCLR gives MATCH = 0.

12. CLK to EVAL too slow
------------------------

With EVAL taken from the search flop's output, CLK to EVAL was 0.45 ns at
typical (clock-to-Q plus four gates). The search request is now also held
in a latch that is transparent while CLK is low, and EVAL is CLK AND that
latch AND not tripped, so EVAL waits only for the edge (0.38 ns at slow). A
second latch, reset only while CLK is low, keeps EVAL off for the rest of
the high phase once the search has tripped.

13. Search lines lagging EVAL
-----------------------------

SRCH and MLRST driven from the search flop alone lagged EVAL by 0.46 ns at
slow, so the match-line reset overlapped the start of the ramp. SRCH is now
the flop OR EVAL, and MLRST its complement, which cuts the lag to about
0.13 ns.

14. SENSE-done delay too long
-----------------------------

The first latch-resolve delay, made of inverters with 1 um channels, was
667 ps at typical. With 0.5 um channels it is 269 ps at fast, above the
150 ps it must keep, and 480 ps at slow.

15. Clocked sense latch too slow
-------------------------------

The second ml_sense steered a 5 uA tail from a gain stage into a PMOS
cross-coupled pair with diode loads, followed by a ratioed converter to VDD.
In its block run CMP came 1.17, 1.61 and 0.96 ns after ML crossed REF at
typ, slow and fast, against 0.35 ns, and it decided wrongly at slow even
with SENSE 2.1 ns after EVAL. The diode loads held the loop gain of the
cross-coupled pair near 1, and the converter's 0.15/1 pull-ups were slow.

The comparator is now continuous. A PMOS-input preamplifier with a mirror
load runs on a constant tail from VDDML (15 uA in that block run, now 10 uA) and drives a ratioed inverter
on VDD, and the output latch is transparent while OLE is high. A matching
line crosses VREF well before the replica reaches VTRIP, so its output is
already settling when SENSE arrives, and no current on VDDML switches. In
the same block run as entry 5, CMP of the matching word followed the VREF
crossing by 0.45 to 0.64 ns and the replica's TRIP followed the VTRIP
crossing by 0.50 to 0.69 ns over the five corners. The latch with a steered
tail and the SENSE port of ml_sense were removed.

16. Simulation time of the whole macro
--------------------------------------

The first pattern run of the joined macro took over 50 minutes at typical.
A profile of 40 ns showed the step argument of tran (20 ps) capping every
time step, reltol = 1e-4 forcing about five times more time points than
1e-3, and the sparse solver taking a quarter of the run on 26,800
equations. KLU, reltol = 1e-3 and a 1 ns step cut the same 40 ns from 171 s
to 97 s of analysis.

17. Supply net renamed in long instance lines
---------------------------------------------

The first pattern run of the joined macro read all zeros. The word and
replica rows had no VDD: ngspice had replaced the net VDD by a new net
"{vdd}" in every line where it came after about the 96th node, because the
run defines a parameter of the same name. A deck with 95 ports before VDD
kept the net, one with 100 lost it. The word and array now take VDDML, VDD
and VSS first in their port lists.

18. Operating point with the bias on
------------------------------------

A search bench that started with BIAS_EN high, the data and READY set by
.ic, spent over ten minutes in gmin stepping before its first time step,
and without the .ic lines gmin and source stepping both failed. With
BIAS_EN low every bias node is pulled to a rail and the timing flops are
cleared, and the operating point converges in seconds. The search bench
therefore takes its operating point with the bias off and runs the ready
count, as the pattern bench does.

19. Output latch enable too short
---------------------------------

In the first working pattern run at typical, the first search was right
and every later one read all words as matching. The comparator of the
missing word held its output correctly, but the output latch kept the
match of the previous search. OLE is open from the trip to SENSE-done, and
with 0.5 um channels in the SENSE-done delay the pulse was too short for
the latch loop to flip before its keeper closed again. The delay inverters
now have 1 um channels. The reading of MATCH does not wait for SENSE-done,
so the longer pulse costs no search time.

20. Power over the limit at typical
-----------------------------------

The first pattern run in which every search was right drew 1.315 mW at
typical, against 1.2 mW, with 15 uA comparator tails and 25 uA match-line
currents. The tails were cut to 10 uA (1.245 mW), and the bias diode was
widened from 0.72 to 0.8 um, so that every copy on VBP carries 0.9 of its
planned current and the match lines run at 22.5 uA. The pattern then drew
1.185 mW, 0.752 mW of it on VDDML. VREF and VTRIP scale with the same
current, so the ramp to VTRIP takes about as long as before.

21. Transient stops on a time step too small
--------------------------------------------

Runs of the whole macro stop now and then on "timestep too small", always
at a sharp edge: the search bench at typ at 183.6 ns with a 0.5 ns step
cap, the same deck at cold with 0.25 ns, the mode bench at slow at 149 ns
with 1 ns, and two of the 40 margin mismatch samples. A smaller cap cured
each run it was tried on but moved the failure to another corner, so no
cap is a fix. A scratch run with ideal resistors in place of the three rppd
of the reference ladder did not stop, which points at that model, but the
cause is not found. supply_peak stays pending until every corner of one run
finishes.

22. Source bench built from the wrong devices
---------------------------------------------

The first ml_source_iv bench copied the devices of the reference ladder
(2/1 source, 4/0.3 cascode) instead of the match-line source of ml_sense
(2.4/1 source, 8/0.3 cascode) and had no steering switch, so its
compliance figure described a circuit that is not in the macro. The bench
now instantiates ml_sense itself with EVAL high and MLRST low and sweeps
the match line through 100 Ohm, so the current is the one that flows
through the source, cascode and steering switch of a word. It gives a
compliance of 0.630 V at slow and 0.670 V at cold.

23. Preamplifier headroom below the planned VTRIP bound
-------------------------------------------------------

The plan allowed VTRIP up to 0.35 V at cold. The preamp_dc bench sweeps
the common mode of the replica's preamplifier with 20 mV of differential
input either way, and finds that the decision stays right down to a few nA
of tail current, so the right sign alone says nothing about speed. The
bench therefore also requires the tail within 10 % of its current at 0.1 V.
With that, the highest usable common mode is 0.245 V at cold, 0.270 V at
slow and 0.300 V at sf, against VTRIP of 0.290 to 0.298 V, so the replica's
preamplifier runs with a starved tail at the sense instant at those three
corners. The fix is either a lower VTRIP, toward what the match side needs after
offset (tcam16x16 architecture, section 5), or a preamplifier tail source
with more compliance. preamp_headroom stays pending with these
figures.

24. Leakage operating point too slow
------------------------------------

The leakage bench took its operating point awake, with every latch held
by .ic, and let BIAS_EN fall 0.5 ns into the transient, because the whole
macro in standby did not converge in 15 minutes at fast. That operating
point then took most of the bench's 20 minutes, and a run at fast on
23 December 2026 stopped at that limit with no figure. The bench now takes
no operating point: the transient starts in standby from initial
conditions (uic) on every latch, flop and cell loop, with every other node
at ground. At fast it then runs in 12.8 minutes (767 s of CPU) and gives
6.79 uA, with 4.2 % drift between its two last windows. Starting from
ground, the supply currents are still settling 6 to 8 ns into the run: a
scratch copy of the deck with the reference left off in that window gave
the same pin currents within 0.01 uA as the bench with the reference on,
so the window with the reference on shows the start, not the reference.

25. Search run stopped in the ready count at cold
-------------------------------------------------

With its 0.25 ns step cap the search bench stopped at cold on 'timestep
too small' at 73.9 ns, in the ready count, with the trouble reported at
node CLK; the same run stopped there when repeated. Two scratch copies of
the deck cut at 85 ns both went past that point: one with a 0.2 ns cap, the
other with ngspice's rshunt option (1 TOhm from every node to ground). A
node without any DC path is the likely cause, but it is not found yet.
The search deck now sets rshunt = 1e12, which draws at most 1.3 pA per
node, and the run at cold finishes: supply_peak 20.4 %, search time
3.99 ns. The same deck at typ gave 2.845 ns and 11.14 % against 2.873 ns
and 11.21 % without the shunts.

26. Initial conditions below the supply
---------------------------------------

Every bench wrote its initial conditions at a fixed 1.0 V, because .ic was
taken to accept no expression. At fast (1.32 V) each high latch node was
then held 0.32 V below its own pull-up during the operating point, and the
standby operating point drew 11.5 mA from VDD and 10.6 mA from VDDDRV
through the initial conditions. The transient that followed spent most of
its time letting those nodes go, which is why the leakage bench had moved
to a start from initial conditions alone (uic) and still read 6.79 uA,
unsettled (entry 24). ngspice 45 takes {vdd} in .ic, so every high node
now starts at the corner's supply. The standby operating point then holds
the intended state without current into the initial conditions, and the
leakage bench reads a settled figure (0.03 % drift) after 4 ns of
transient in about 4 minutes at fast, where it took 12.8 minutes before.

27. Cell latch leakage and channel length
-----------------------------------------

Longer NMOS channels were expected to cut the cell leakage. At ff, 1.32 V,
85 C the cell with 0.3 um latch and access NMOS leaked 16.4 nA against
3.8 nA with 0.13 um, since on this kit an NMOS leaks more as its channel
grows from the minimum (reverse short-channel effect), while a longer PMOS
leaks less. The cell now has 0.15/0.5 pull-ups and minimum 0.15/0.13
pull-downs and access devices, and leaks 2.5 nA (0.65 uA for 256 cells).
A write at sf, 0 C, 1.08 V still flips both latches within 60 ps of the
word line.

28. Replica lighter than a word
-------------------------------

The first drawn replica cell had only the compare devices and read 36.7 fF
for its 16-cell line against 47.6 fF for a word with every bit a care bit
(23 % less), because in a word the match line also couples to the word
line, the columns and the latch wires. The replica cell now carries the
bit's gate lines, pads and wires, tied as a stored care bit, and the two
lines agree within 0.3 %.

29. Tap contacts in flipped rows
--------------------------------

Substrate contacts 0.07 um from the cell edge came 0.14 um apart when rows
were flipped onto each other, against 0.18 um (Cnt.b), and Magic found 112
errors in a stack of rows. The contacts now keep 0.09 um from the edge, with
the tap widened around each one.

30. Search lines coupled to bit lines
-------------------------------------

With the columns at the minimum metal 3 pitch of 0.41 um, SLB coupled
1.15 fF per cell to BLXB, about 20 fF per column over 17 rows. The columns
are spread to 0.7 to 0.9 um, which leaves 0.31 fF.

31. Sense amplifier drawing
---------------------------

Integer division in the Tcl scripts collapsed channel widths, so that gate
bars landed on the diffusion; every divisor is now a float. Vias placed on
diffusion contacts left contact slivers (Cnt.a, Cnt.c), so contacts are
drawn after the routing and split around the vias. The first dummies of
the input pair had their drains shorted but their gates on ML and REF, so
LVS kept them as devices; the dummies are now tied to NPT on every
terminal, which LVS drops.

32. Word-line enable inverted and late
--------------------------------------

The first leakage-sized decoder delayed WLEN through an even chain of
inverters ahead of the enable inverter, so the enable was the inverse of
WLEN and the addressed word line would have stayed high in standby. A write
deck at sf caught it. The next version delayed both edges and the word
line fell 9.6 ns after CLK at slow, close to the next edge. The enable is
now WLEN AND its delayed copy, so only the rising edge waits (for the bit
lines, whose lean data flops settle them 2.3 ns after CLK at slow) and the
word line falls 7.2 ns after CLK.

33. Preamplifier at low common mode
-----------------------------------

With a 3/0.3 input pair on a 0.5/0.3 NMOS mirror, the match-line side of
the preamplifier went into triode at a common mode of 0.1 V at slow and the
comparator read the wrong sign with 20 mV of input. The mirror now runs at
a lower gate voltage and the pair is 1.5/0.3.

34. Comparator near 1 ns
------------------------

The preamplifier output carried the converter gates and a 0.3 um pull-up,
and only a few uA switched the converter near its threshold, so the word
comparator took about 1 ns. The gates on that node are now small and the
converter drives one inverter; the remaining delay is the slewing of that
node on the 10 uA tail.

35. Reference kick and match-line reset
---------------------------------------

The 16 preamplifier inputs kicked VREF by 27 mV through a source of about
10 kOhm. The input pair was halved and the VREF capacitor grew to 44 by
44 um, which leaves 7 mV. With the 0.15/1 reset, a line that had matched
still held 17.5 mV at the next EVAL at slow; the reset is 0.15/0.6, about
38 uA at fast, inside the 40 uA limit of the supply-peak budget.

36. Systematic offset at fast
-----------------------------

Strengthening the converter pull-up to speed the comparator raised the
systematic offset at fast to 24 mV, because the preamplifier output rises
only to about 0.55 V there and the converter threshold sat near that
ceiling. A starved pull-up (0.15/1 in series) brought the offset to 4.8 mV
and keeps the load on the preamplifier output small.

37. Match line not empty at the next search
-------------------------------------------

With a 2.2 ns SENSE-done delay at slow the reset started late and a line
that had matched still held 11.8 mV at the next EVAL; 0.6 um channels in
that delay brought it to 6.5 mV on the schematic. On the extracted word at
slow the line still holds 23 to 28 mV at the next CLK edge, because MLRST
rises about 4.5 ns after CLK and the reset, already near its 40 uA limit at
fast, has only 5.8 ns. This is open.

38. Charge cancellation sized on the schematic
----------------------------------------------

Two charge-cancelling devices on the match line (a half-size copy of the
reset driven by the inverted MLRST, and a device on EVAL) moved the line
start at fast from -13.3 to +4.0 mV on the schematic, but on the extracted
word the start got worse (19.6 mV at fast, 44.7 mV at slow), because there
the coupling of the EVAL and GOFF wires onto the line outweighs the device
charge. They were taken out again; a fix has to be sized on the extracted
word.

39. Offset sweep too short
--------------------------

The margin bench's offset sweep of plus or minus 60 mV brought a line held
down by its reset only 25 mV above VREF at sf, so one mismatch sample with
a larger positive offset gave no figure. The sweep now spans plus or minus
150 mV at 5 mV/ns in the same run length. Averaging the up and down
crossings leaves a bias of 1.3 to 2.4 mV from the comparator's unequal
rising and falling delays.

40. Timing block leakage and the MCLR release
---------------------------------------------

The first leakage-sized timing block also put the MCLRN driver on a
1.2/0.2 pull-up and the miss latch on a lean gate, and MCLR then fell
1.57 ns after CLK in the first search after wake-up at slow (0.80 ns
before), close to the trip. The MCLR release path is back on full-speed
gates. With 0.5 um pull-ups the lean reset flops of the ready counter
raised READY only 2.8 ns before the next edge at slow; 0.2 um pull-ups
give 3.1 ns after the 16th edge at 3.5 nA per flop.

41. Wire estimates counted twice
--------------------------------

Once the word and replica were simulated extracted, the power at typ rose
from 1.187 to 1.380 mW. The drawn rows hold the word lines, the search and
bit line columns and the control and bias lines of the sense column, whose
capacitance the extraction already carries, while the array still added its
estimates for the same wires. The array now estimates only the wires
outside the rows, which brought the power to 1.340 mW. The bench reference
also drew its 10 uA from the macro's VDD net in the pattern bench; it now
has a supply of its own.

42. Power over its limit after extraction
-----------------------------------------

With the extracted word and replica the macro drew 1.340 mW at typ against
1.2 mW (VDD 0.362, VDDML 0.770, VDDDRV 0.207 mW). The faster sense path of
entry 36 (doubled EVAL front stages, a stronger OLE driver and output latch)
cost about 0.08 mW on VDD and was taken out again, and the preamplifier
tails now run at 0.6 of the 10 uA diode current (tail diode 5.33/1), which
saves about 0.08 mW on VDDML. The pattern run at typ then read 1.190 mW
(VDD 0.289, VDDML 0.693, VDDDRV 0.208 mW). The slower comparators put the
search time at slow at 2.95 ns, close to its 3 ns limit.

43. Supply peak at cold after the tail cut
------------------------------------------

Lower tails lower the mean VDDML current, while the 100 ps peak at EVAL
rise stays, so the peak rose to 30.06 % of the mean at cold in the search
where every word matches; matching lines also lose source compliance near
1 V, which lowers that search's mean further. A SENSE-done delay on 0.6 um
channels ends EVAL about 0.44 ns sooner at slow, and the peak is 28.9 % at
cold. The lines then start the next search lower, so the replica trips
later in a miss after a match and the search time at slow is 2.98 ns.

44. Time step at the clock node
-------------------------------

Mismatch samples of the margin bench and single corners of the pattern
bench stopped with "timestep too small" at node clk: margin samples typ 14
(23.55 ns) and sf 9 (28.61 ns) on commit bf1d33f under Gear; the pattern run
at sf under Gear (CI run of 6e53705, 164.1 ns) and under the trapezoidal
rule (CI run of 8afa0ec, 313.6 ns); the pattern run at cold under the
trapezoidal rule with a 0.25 ns step cap (32.7 ns) and with trtol = 3
(289.6 ns). A 15 fF clock wire load, a 1 TOhm shunt on every node and
Sparse 1.3 in place of KLU each moved the stops to other samples or
corners.

What was run on the two stopped margin decks, which stop at the same
instant every time they are run:

- With ngspice's debug output the operating point already reports NaN
  solutions ("node clk is nan"); ngspice names the first node of the list
  whose iterate fails, and clk is the deck's first node, so the name points
  at no device. After ten such reports ngspice reports no more, so the
  transient stop itself could not be shown as NaN this way.
- With the iteration limit of a time step at 4, 6, 10 (the default) and
  100, both decks stop at the same instant with the same number of time
  points: the failing step fails within its first four iterations.
- The induced gate noise of the transistor model switched off in a copy of
  the kit's model cards: same stop instants.
- Ideal resistors with small end capacitors in place of the three rppd of
  the reference ladder: both decks run to the end. Any change of the
  circuit moves the trajectory, so one run each shows no more than that.
  DC sweeps of the rppd alone in 10 uV steps from -1.5 to 1.5 V, with the
  other end at -0.5 to 1.5 V, and in 10 mV steps to +-1000 V, gave no NaN.
- A trace of floating-point exceptions under gdb: the transistor model
  raises invalid operations in normal evaluation, so the first NaN of the
  failing step could not be told apart.

The ngspice source (its Verilog-A device load routine, transient loop and
Newton iteration) shows why a failing step is never left: a step whose
iteration fails is retried at an eighth of the step, but the Verilog-A
devices are evaluated at the last iterate of the failed attempt, which is
not restored to the last accepted point; the built-in devices instead
extrapolate from their stored states. Once an iterate is out of range
every retry fails, down to the smallest step.

Large steps through a regenerating latch are also wrong in themselves. Two
cross-coupled minimum inverters released 1 nV, 100 nV, 10 uV and 1 mV from
balance (a scratch deck, not kept): with step caps of 100 ps, 200 ps,
0.5 ns and 1 ns, 7 of the 12 runs below 1 mV resolved to the wrong side or
stayed near mid-rail; with 20 and 50 ps caps every run resolved to the
right side, and 1 mV resolved right under every cap.

The margin deck integrates with the trapezoidal rule: all 40 samples ran
to the end in the CI runs of 6e53705 and 8afa0ec and again with trtol = 3,
while under Gear 2 of 28 samples stopped again (typ 7 at 81.1 ns, sf 9).
A rerun inside the deck after a stop was tried on the margin bench; the
run still counts as failed, because its log holds the stop, so it was not
kept. The pattern deck now runs under Gear with a 50 ps step cap, the
setting of the mode deck: all five corners ran to the end with 0 wrong
bits and 256 checked bits, in 27 minutes a run against 20. The device or
node whose iterate goes out of range is not found.

45. Converter at a low common mode
----------------------------------

With the tails at 6 uA the preamplifier range bench at sf found the
comparator wrong at its start point, a common mode of 0.1 V: 20 mV above
REF left CMP at 0.04 V, because the preamplifier output rose too little for
the converter's 0.15/0.3 pull-up at slow NMOS. CMP switched from 0.12 V up.
A 0.15/0.5 pull-up lowered the converter threshold, but the search time
at slow then rose to 3.009 ns. A 0.15/0.4 pull-up gives 2.991 ns at slow,
and the headroom above
VTRIP is 138 to 199 mV at cold, slow and sf.

46. Ready counter at fast
-------------------------

In the mode bench at fast, READY never rose and every search after the
ready count read all zeros (45 wrong bits), once with a 30 fF clock wire
load in the macro (CI run of 443f18e) and once with the 0.15/0.5 converter
pull-up and no clock load (CI run of a3a6275), while commits e699fdf and
bf1d33f read 0 wrong bits. The mode run of the 0.15/0.5 design at fast was
made again with the nodes of the READY flop saved: the counter reached 16,
QN3 rose, and in the same 0.2 ns step the master node of the READY flop
fell from 1.32 V to 0.26 V, so the flop kept Q low. The deck's 0.2 ns step
cap let the solver cross the lean edge (0.3 to 0.5 ns) and the fight of the
slave keeper against the master's output stage in one or two steps. With
a 50 ps cap and nothing else changed, the same deck captured READY 0.4 ns
after QN3 rose. The timing block alone, loaded as in the macro, counted
to 16 at all five corners with a 10 ps print step, also with 300 fF on
CLK, and a flop clocked by edges of 0.1 to 3.2 ns took its value at all
five corners; these block decks were made by hand and are not kept. The
fault was in the bench, not the counter: the mode deck now caps its step
at 50 ps. Keeper passes of 0.5 um, tried first, also passed the 0.15/0.5
case at fast, but were not kept, since they add load to the clock phases
of the flops in the search path. The 30 fF clock wire load stays out of
the macro netlist until it is measured again with the new cap.

47. Trim screen against a weakened stack
----------------------------------------

The trim bench (bench/trim.sp) is cut from the margin bench: the drawn word
and fifteen single-cell load lines, one of which reaches its cell through a
series resistance, a compare stack weakened by that much. It searches a
one-bit miss at TRIM = 0, raises TRIM, and searches a one-bit miss and a
full match at TRIM = 1. Scratch runs of it at the five corners, made while
it was built:

- With 3 idle cycles after TRIM rose, VREF was still falling at the TRIM = 1
  searches: it settles with a time constant of about 25 ns on its MIM
  decoupling. The bench now waits 10 cycles, and the step reads 51.6 to
  54.4 mV.
- Under the trapezoidal rule with 0.25 ns steps, 4.2 kOhm (with the 3
  idle cycles), 4.9 and 6.5 kOhm in series gave one wrong read at every
  corner; where the read was looked at (4.9 kOhm at typ and slow, 6.5 kOhm
  at every corner) it was the weak line reading a miss at TRIM = 1,
  although at 6.5 kOhm it stood 35 to 55 mV above the trimmed VREF at the
  SENSE instant. The weak line rises slowly (its stack resistance times the line
  capacitance), and the preamplifier, slewing on its 6 uA tail, decides on
  the part of the rise before SENSE. The 8 kOhm run at fast and the 10 kOhm
  run at sf stopped on a time step too small, and the deck now runs under
  Gear with a 50 ps step cap (note 44).
- Under Gear with the cap: 8 kOhm still missed at TRIM = 1 at fast and sf;
  9 and 10 kOhm read as a miss at TRIM = 0 and as a match at TRIM = 1 at
  all five corners; 11 kOhm already matched at TRIM = 0 at typ and cold,
  and 13 kOhm (trapezoidal rule) at every corner.

So TRIM = 1 screens a narrow band of weak stacks, about 9 to 10 kOhm added
to the 5.4 kOhm of a nominal stack; weaker stacks read as a match without
TRIM, and less weak ones pass the screen. The bench holds the case in the
middle of the band, 9.5 kOhm, and the row trim_screen requires every read
right at every corner. A nominal one-bit miss stays 67 to 82 mV below the
trimmed VREF at the SENSE instant, so a larger step would widen the band
towards less weak stacks; the step is not changed here.


48. Operating point of the settled benches
------------------------------------------

The search bench starts settled, with the bias on and every latch, flop
and cell held by .ic. Its operating point met a singular matrix in the
direct iteration (at node xdut.xarray.cmp1) and then spent about 10
minutes in gmin stepping at typ, in a run of 15.2 minutes on a machine
with other runs. ngspice's optran finds the operating point instead by a
transient that starts from the .ic nodes. A 2 us transient took under 2
minutes, and the bias nodes (VBP, VBS, VBC, IREF, VREF and VTRIP) came
within 0.02 mV of the gmin-stepping point, while after 3 ns VBP and VBS
had not settled. Scratch runs of the search bench with optran at the five
corners gave the search time, the supply peak and the line move of the CI
run of 8f070f5 to every printed digit, in about 6.5 minutes a run. The
deck now takes its operating point this way.

The same change was tried on three other benches and kept on none:

- Margin bench: its operating point takes only about 25 s, and the run
  at typ took 2.0 minutes against 1.8 without optran.
- Mode bench: the MATCH preset (aaaa), which only the .ic of the output
  latches sets, read 0000 at fast after the 2 us transient (8 wrong bits),
  and the run at slow took 23.7 minutes, no shorter than before.
- Pattern bench, with a shorter pattern: the macro started settled as in
  the search bench, each word preloaded with the complement of its data,
  every bit a care bit, and the 16 writes ran on a 5 ns clock, which cut
  the simulated time from 342 to 247 ns. Every bit read right at typ and
  fast. At slow and cold every search read 0000 (240 wrong bits), and 214
  bits were wrong at sf, because no word line opened: WLEN rises after the
  decoder replica, 2.46 ns after the CLK edge at typ, and falls at the
  falling CLK edge, 2.5 ns after it. The five runs took 24.2 to 26.6
  minutes, against 26.1 to 27.5 for the deck of the CI run of 8f070f5.

ngspice's rusage at the end of each run shows where the time goes. Nearly
nine tenths of it is the loading of the device equations, about 58 ms per
Newton iteration for the whole macro, and a time point takes 4 to 5
iterations. The pattern deck under its 50 ps cap at typ took 29,212
iterations on 7,887 time points (33.3 minutes beside seven other runs).
Under a 100 ps cap the five corners took 22,553 to 25,200 iterations on
4,733 to 5,342 time points, 25.7 to 29.3 minutes a run beside seven other
runs, with 0 wrong bits and 256 checked bits at each and the power at typ
within 0.1 % (1.1892 against 1.1899 mW). The pattern deck now runs under
the 100 ps cap. The latch test of note 44 resolved wrongly under such a
cap only when released within 1 mV of balance, and the pattern writes its
cells from driven bit lines and opens each output latch on a comparator
that has already switched. Between edges the steps grow to the cap, and at the edges
the accuracy of the integration bounds them, so the run time follows the
number of edges more than the simulated time.

The mode deck under the same 100 ps cap read every bit right at fast and
slow (0 of 160 wrong), on 4,269 and 3,963 time points against 6,996 under
the 50 ps cap at fast; the runs took 18.9 and 15.8 minutes of transient
analysis against 23.9 at fast. It now runs under the 100 ps cap.

Two more runs of the pattern deck at typ, with one other run beside them,
show where its iterations go. Up to the first search (182 ns: the bias
start, the ready count and the 16 writes) it took 10,755 iterations on
2,411 time points, and the 16 searches took 13,983 on 2,702. Looser
Newton tolerances (vntol 10 uV, abstol 0.1 nA) saved only 3 % of the
iterations (23,998 against 24,738), so the deck keeps the defaults. Each
run took 21 minutes, against 27.5 minutes beside seven other runs.

49. CI time of the whole-macro benches
--------------------------------------

The CI run of 87e17f0 took 42.7 minutes and 257 CPU minutes against 30 and
200. Its pattern runs took 22.7 to 27.0 minutes each, its two mode runs
19.8 and 20.9, and the mode runs started only after 21 minutes, because
signoff starts the benches in the order of the rows they serve and the
project's rows come after the 45 margin runs. Scratch runs on 24
December 2026, each beside six or seven other runs, and what came of them:

- Pattern deck under Gear with a 200 ps cap instead of 100 ps: typ, slow,
  cold and sf ran to the end, but typ took 24,324 Newton iterations
  against 24,738 under the 100 ps cap (note 48), and the run at fast
  stopped on a time step too small at 163.5 ns. A time point between
  edges costs about one iteration; the iterations are spent at the edges,
  about eight a point, and in the points rejected there. The cap stays.
- Pattern deck under Gear with trtol 14 instead of 7: typ 22,061
  iterations with 346 rejected points against 776; fast and sf ran too,
  every bit right. Under the trapezoidal rule at trtol 7: typ 21,401,
  fast ran. Under the trapezoidal rule at trtol 14: all five corners ran
  to the end with 0 wrong bits of 256, in 19,148 to 20,561 iterations
  with 20 to 111 rejected points, 15.8 to 17.4 minutes a run. The power
  at typ reads 1.1959 mW against 1.1899 under Gear at trtol 7 (1.1942
  trapezoidal at 7, 1.1874 Gear at 14), and the highest unaddressed word
  line 1.05 to 1.36 mV. The pattern deck now runs so.
- Mode deck under Gear at trtol 14, whole sequence: 0 wrong bits at fast
  and slow (4,103 and 3,919 time points); under the trapezoidal rule at
  trtol 14 no faster. The mode cases are now two benches that run side by
  side: mode keeps the reference loss, the standby, the write cut by
  standby and the wake-up with the first searches after READY; the new
  mode_trim bench starts settled with TRIM high, as the search bench
  starts, and runs the two searches at TRIM = 1 and the search cut by a
  bias loss, then reads the stored cells back. The first search after
  READY now comes at the 17th edge after BIAS_EN rises, the first edge
  after READY (3.1 ns after the 16th edge at slow, note 40), instead of
  the 19th. Mode at fast took 12,688 iterations at trtol 7 and 12,041 at
  trtol 14 (15.3 and 14.2 minutes), at slow 10,907 at trtol 14
  (15.8 minutes), 0 wrong bits of 112 each; mode_trim took 3.2 and 3.4
  minutes at slow and fast, 0 wrong bits of 48 and no cell lost.
- Trim deck under a 100 ps cap instead of 50 ps: the same reads at all
  five corners, every figure within 0.7 mV, 2,009 to 2,206 time points
  against about 3,300. Under a 250 ps cap it also ran at all five, within
  a further 0.5 mV; it keeps the 100 ps cap of the macro decks.
- Margin bench, offset sweep at 10 and 15 mV/ns instead of 5 mV/ns, on
  the decks of CI 87e17f0 at typ, sf and four samples of each: at typ the
  averaged offset moved by at most 0.3 mV, at sf by -0.7 mV at 10 mV/ns
  and by -1.3 to -1.8 mV at 15 mV/ns, because the comparator lags the
  ramp a little more one way than the other. The sweep now runs at
  10 mV/ns and takes 60 ns instead of 120; a run takes about 45 s beside
  seven other runs.
- Margin bench at trtol 14: the one-bit-miss level at the sense instant
  moved by up to 19 mV and the match level by up to 60 mV, so the bench
  keeps trtol 7. At trtol 3.5 the levels move the other way by up to
  5.7 mV (typ sample 1: miss 124.2 against 129.9 mV, margin 118.9 against
  124.5; typ sample 20: margin 80.7 against 83.5; sf sample 9, the
  lowest: 77.2 against 77.5), and at trtol 1.75 they stay within 0.2 mV
  of trtol 3.5, so the margins of the CI runs at trtol 7 stand up to
  about 6 mV high at typ. The deck at sf stopped on a time step too small
  at 28.7 ns at trtol 3.5, so the bench keeps trtol 7.
- Search bench at slow at trtol 3.5: 2.9893 ns against 2.9909 at trtol 7,
  supply peak 28.1 against 27.7 %.

The CI run of b4bbb97, with the pattern, mode, mode_trim, trim and margin
changes above, took 32.8 minutes and 198.7 CPU minutes: the pattern runs
17.3 to 19.0 minutes, the margin runs 41.2 minutes in all, and the two
mode runs 13.9 and 14.9 minutes, which started after 17.4 minutes and
ended last. A further split of the mode bench was run outside CI: its
first three cases (preset held, search without reference, search with
BIAS_EN low) in a bench of their own, and the rest starting in standby.
Both read every bit right at slow and fast, but the rest still took 13.4
minutes, because the operating point of either deck meets a singular
matrix at a comparator output of the array and falls back to dynamic gmin
stepping, which took 3.7 to 4.8 minutes a run; that split was not kept.
A transient operating point (optran) for the mode deck was started and
stopped unfinished when the session ran out of time; it is the next step
for the wall time, with the preset of the output latches to be kept.

50. Output latch gated by the converter node
--------------------------------------------

A first output latch for a falling MATCH as fast as a rising one drove its
DL pull-up from NAND(OLE, CVN). At slow the search bench gave 3.258 ns
against 3.086 ns before it, and both comparators took about 0.3 ns longer
(word 1.467 ns, replica 1.564 ns). CVN is the weak node of the converter,
and the NAND input with the extracted CVN wire (2.2 fF to CMP) loaded it.
CVN also rises slowly after a match, so the pull-up waited on it. The
pull-up gate UPB now takes a low CMP through an NMOS pass device on OLE,
so no latch gate sits on CVN.

51. Falling MATCH slower than a rising one
------------------------------------------

OLE to MATCH took 0.473 ns falling against 0.236 ns rising at slow
(search bench, commit 525b97c). DL was pulled up through two series
2/0.13 PMOS, one of them on OLEB from a unit inverter, and MATCH fell
through a 1/0.13 NMOS. DL is now pulled up by one 2.5/0.13 PMOS and MATCH
falls through a 2/0.13 NMOS. That made the rising edge the slow one
(0.2995 ns rising, 0.2629 ns falling), so the MATCH pull-up went from
2/0.13 to 3/0.13.

52. Comparator delay set by the preamplifier output node
--------------------------------------------------------

With one sense amplifier on the step bench at slow, 3 fF more on PA, the
preamplifier output, added 0.29 ns to the comparator, against 31 ps for
3 fF on PM, 46 ps for 3 fF on CVN and 55 ps for 6 fF on NPT. The
preamplifier slews PA by about 0.5 V on its 6 uA tail before the
converter trips. The converter pull-up was split into a 0.15/0.13 PMOS on
PA and an always-on 0.15/0.6 PMOS, which leaves one small gate on PA, and
the drawn order keeps the PA wire short (2.68 fF extracted). The replica
comparator went from 1.25 to 1.134 ns and the word's from 1.14 to
1.048 ns at slow. A shorter input pair (1.5/0.13) or pair and mirror
(1/0.2 and 0.4/0.3) gained another 104 and 83 ps on the step bench but
cut the device area that sets the random offset, so they were not taken.

53. Systematic comparator offset
--------------------------------

The margin bench read a comparator offset of +18.9 mV at fast (commit
525b97c). The step bench shows the cause: at fast the converter trips with
PA at 0.437 V while the mirror diode PM stands at 0.341 V, so the two
sides of the mirror work at different drain voltages. A converter NMOS of
1/0.13 in place of 0.4/0.13 lowered the trip level, and the offset fell
to +7.6 mV (commit 88cb809), and +8.45 mV with the split converter
pull-up of note 52. A 1.5/0.13 converter NMOS moved it to +2.5 mV at fast
but -8.1 mV at slow, and a 1.2/0.6 mirror gave +12.8 mV at fast and 0.17 ns
more delay at slow (step bench, not taken). The residue follows the
converter threshold against the diode voltage over the corners, so it
needs a converter whose trip level tracks PM, which was not built.

54. Time-step stops of the margin bench at fast
-----------------------------------------------

Without a step cap, fast samples 1 and 19 of the margin bench stopped
with "timestep too small" at 23.552 ns (node clk) and 26.392 ns (node
se). The steps grow to 250 ps between edges, and one step then carries a
comparator from rail to rail: the word's in the match search of sample 1,
the loads' as the reset empties their lines in sample 19. Every retry of
the next step fails down to the smallest step, and the node named is only
the first one that fails the convergence test. CLK rings by 2 mV from
point to point under the trapezoidal rule, which is not the cause. The
100 ps cap stays. Damping the trapezoidal rule (xmu 0.45) let both
samples finish without a cap, but sample 1 then read its one-bit miss
52 mV high, so the cap is needed for the levels at SENSE as well.

The search deck, which had no cap, stopped the same way at fast in the
CI run of 3efba85 (43.3 ns, node clk) once the faster comparator was in.
It now takes the same 100 ps cap, which adds about 20 ps to the search
time read at slow.

55. SENSE-done slowed by a larger inverter
------------------------------------------

To reset the match lines sooner, MLRST was made to rise once SENSE-done
has closed OLE, and the SENSE-done inverter became an inv4 to carry the
new gate. Its input loaded the lean 0.3/0.6 stage before it, and
SENSE-done came 1.48 ns after the trip instead of 1.14 ns at slow, which
ate the gain (previous-cycle dependence 81.2 ps against 80.6 ps). A unit
inverter with lighter gates on SDN gave 69.1 ps but 8 ps more search time
at slow, and that change was not taken (signoff/pending, row
previous_cycle).

56. Old word line opened by a gated address clock
-------------------------------------------------

Putting the address and write-data flops on a clock gated by WE saved
power at full output activity, but the pattern bench at slow read 15 wrong
bits and an unaddressed word line reached 1.093 V. The gated clock fires
later than the decoder replica in the timing block, which stays on CLK, so
WLEN opened the word line of the old address. Typ hid it at 12.8 mV. The
address flops went back on CLK.

57. Write-data clock gate and the unaddressed word lines
--------------------------------------------------------

With only the 32 write-data flops on the gated clock, the pattern bench
at slow read every bit right, but word line 13 rose to 10.9 mV while word
line 1 opened for the first write, against 1.1 mV at most on the design
without the gate; the later writes stayed at 0.8 to 1.2 mV. The gate
saved about 30 uW at full output activity, but it cost margin on the
write-disturb row, so it was not taken then. Note 60 gives the cause and
the gate as built.

58. Standby leakage and operating point after the output latch
--------------------------------------------------------------

With the output latch of notes 50 and 51 the leakage bench at fast read
1.93 uA against 1.84 uA, 0.09 uA more on VDD, and its operating point,
like that of the mode deck, fell back to dynamic gmin stepping (CI run of
661b7e0): the leakage run took 31 minutes against 3.4. The larger output
devices and the new pass device of the pull-up gate are off in standby
and are the likely source of the VDD leakage, which no run has confirmed. Initial conditions on the two new latch nodes (UPB high,
NDN low) did not avoid the gmin stepping. The standby figure is restated
in note 59.

59. Standby leakage through the access devices against a held write bus
------------------------------------------------------------------------

The write drivers drove their bit lines at all times, standby included,
from DIN and DCARE flops that take the pins at every CLK rise. A cell
whose node sits opposite its bit line then has the full supply across a
0.15/0.13 access device. The leakage bench held every input low, so the
bus sat at X = Y = 0 against the search table, in which every cared bit
is opposite to the bus in one half only, and read 1.93 uA at fast (CI
661b7e0). With every word 0x0000 and the bus at DIN = DCARE = 0xFFFF,
opposite in both halves of every cell, the same bench read 2.211 uA
(VDD 1.508, VDDML 0.095, VDDDRV 0.608 uA; sim of the driver of 6622f62),
against 2 uA. A column of 16 cells and its driver drew 62.8 nA with
that data, 29.2 nA with the data equal to the bus and 46.0 nA with 8
cells each way (scratch run of the column deck on the same driver).

Fix: each write driver has a 1/0.13 PMOS header on its four pull-ups,
and the lower device of each pull-down stack takes EN in place of the
data. EN is high while BIAS_EN or WLEN is high, so a write that BIAS_EN
cuts after its edge completes. In standby the bit lines float where the
driver's off devices and the cells' access devices balance (0.02 and
0.14 V on the two lines of each pair of column 0 with the opposite
data), and the held data no longer matters. The column draws 31.7 nA
with the opposite data, 28.7 nA with the equal data and 34.4 nA with 8
cells each way, the most over the cases of the column_leak bench (sim
bcd9521). The leakage bench now holds DIN = DCARE = 0xFFFF and runs two
stored sets: every word opposite to the bus (1.720 uA) and the odd words
equal to it (1.762 uA: VDD 1.288, VDDML 0.095, VDDDRV 0.379 uA), and
holds the larger to the row (CI bcd9521). The old figure was run on the
first set only. The pattern bench read every bit right at all five
corners, with unaddressed word lines at 1.0 to 1.6 mV, and the mode bench
at slow and fast read every bit right, the write cut by standby included
(CI bcd9521).

60. Power with every key bit changing
-------------------------------------

The full-activity power row was taken over two searches of the search
bench whose keys differ in one bit, so one search-line pair and one key
flop changed per search (1.164 mW at typ, CI bcd9521). The power_toggle
bench stores 0xAAAA in every word with every bit cared and alternates
the keys 0xAAAA and 0x5555, so every key bit and every output changes on
every search. It runs under Gear at reltol 2e-4 with a 50 ps step cap,
because at the default tolerance the figure reads 2.4 uW lower. On the
circuit of 61cad7b it read 1.1896 mW (VDDML 0.7028, VDD 0.3202, VDDDRV
0.1666 mW, sim 61cad7b), 1.1898 mW with kit buffers in place of the
source resistors on every input, and 1.1873 mW from 0 V with the 16
words written during the ready wait and no flop on the outputs (scratch
decks). Each read 0.1666 to 0.1667 mW on VDDDRV, a seventh more than the
search bench (0.145 mW), and each was within the limit.

A scratch copy of the bench with a 1 Ohm resistor in the VDDDRV feed of
each driver group put 143.7 uW in the 16 search-line drivers and 22.8 uW
in the 16 write drivers. The 32 write-data flops took every CLK edge,
though only write edges use them, at 7.1 fJ per flop and cycle. On its
own, a key flop draws 7.8 fJ per cycle with its key held and 21.0 fJ
with it changing, and a search-line driver with 40 fF per line 96 and
109 fJ (scratch deck, typ).

Fix: the timing block gates the clock of the write-data flops (WCLK). A
latch that is transparent while CLK is low, as the search enable latch,
holds the write request or a clear READY, and a NAND with CLK and an
inv4 drive the 32 flop clock inputs and 20 fF of wire. Once READY is set
the flops clock only on the edges that start a write. The bench now
reads 1.1684 mW (VDDML 0.7028, VDD 0.3215, VDDDRV 0.1440 mW, sim
689afa5).

A first gate latched the write request alone, as in note 57, and gave
the same power. The flops then kept the state of the operating point
until the first write, and in the pattern bench at slow every word line
dipped to -18.6 mV about 1.7 ns after the first write edge and rose to
10.2 mV before word line 1 opened, against 1.1 mV for the later writes.
The 10.9 mV of note 57, in the first write too, had the same form. With
the READY term the flops take the bus on every edge of the ready wait,
as before, and the first write reads 0.6 mV.

The pattern bench read every bit right at slow and fast with unaddressed
word lines at 1.12 and 1.71 mV and search times of 2.980 and 1.852 ns,
against 2.978 and 1.844 ns in CI bcd9521 (sim 689afa5). The mode bench
read every bit right at slow and fast, the write cut by standby
included, and the powerup bench, which now also holds WCLK low with WE
low, found no stuck output. At slow the search bench read 2.881 ns, an
output skew of 35.7 ps against 33.3 ps, a supply peak of 25.6 % against
25.1 % and a previous-cycle dependence of 73.5 ps against 73.1 ps. The
cause of these small moves was not traced; CLKN now also drives the two
latch inputs of the gate.

The gate's nodes also moved the operating points. That of the leakage
bench took 12 minutes and more of gmin stepping at fast until the
standby stimulus set the gate's nodes, and about 2 minutes then. The
transient operating point of the search bench stopped on a time step too
small after singular matrices at xdut.xbias.stk, at sf with the gate's
nodes free and at typ with them set. The search, mode_trim and
power_toggle decks now shunt every node with 1 TOhm (ngspice rshunt) and
set the gate's nodes, and the search bench then ran at all five corners.
At typ, slow, cold and fast it read the search time, supply peak, skew
and line levels of the run without the shunt to every printed digit, and
the power within 0.01 uW (sim 14a6e4c against CI 689afa5, whose run at
sf had stopped). The mismatch samples of the margin bench are new draws,
because the gate added devices that the fixed seeds run through, while
its nominal runs read the same to 0.1 mV.

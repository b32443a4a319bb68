Design notes
============

Each entry is a failure met while building the circuit or its benches, with
its cause and the fix taken. Figures are schematic simulations at the
typical corner unless an entry says otherwise. They come from ``signoff sim``
of the bench that the entry names (the operating-point and block figures
from plain ngspice runs of the cells at tt), made on the circuit as it stood
just before the fix in the commit history, unless the entry names a whole
run and its commit.

Budget of the rewired loop
--------------------------

This is the paper budget that the rewired loop was sized against, at tt,
27 C and code 16 unless stated. Currents follow from the trim outputs
(5 nA x unit/4 x (52 + code)/65, PTAT) and the bias mirror ratios in the
cells.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply current
     - Where it goes
   * - trim and reference
     - 17 nA
     - 5 nA reference and four trimmed outputs of about 3.1 nA
   * - CDU
     - 20 nA
     - p and n bias copies (4.7 nA each), vref copy, DTMOS mirror (two
       4.7 nA branches)
   * - OTA
     - 21 nA
     - two 6.4 nA tails, 6.4 nA xp source, quarter-size xn copy
   * - RGM a
     - 16 nA
     - two 4 nA tails, 4 nA on source, 4 nA op sunk from the load
   * - RGM b
     - 16 nA
     - as RGM a, its op into a diode at VDD
   * - total
     - 90 nA
     - 99 nW at 1.1 V, under the 200 nW limit

The ``power`` bench reads 96.9 nW at tt, and 127.5 nW at code 31 and 1.2 V
(whole run of commit 511de7c, extracted). Noise is the budget that does not
close (see "Noise row with the power held back" below). The output chain,
the bias and trim chain and the OTA come by hand to about 6.5, 9 and 11 pA,
15.6 pA in quadrature, and the reference's own shot noise adds 2.9 pA. The
``noise`` bench reads 17.8 pA at tt, 17.1 pA at ss_cold (code 25) and
20.0 pA at ff_hot (same run).

The gain at f0 rests on alpha_n (the n-path copy, 480 um^2 a device) and on
RGM a's op over on (two folds and their copies, 640 um^2 a device). With
A_VT = 5.46 mV um and n U_T near 30 mV, these give sigmas of about 1.2% and
1.4%, 1.9% together, so the mismatch spread is about 0.5 dB at 3 sigma before
any systematic term.

The loop's excess phase is the sum of f0/f_p over the fold poles of the OTA
and RGM b and the p path. The first estimate took a quarter of Cox W L for
each gate in weak inversion and came to about 0.02, the plan's limit. A
review of the rewired structure (design review, last table) read each
block's phase at 75 Hz at the trimmed code with a bench of its own, not part
of the project, and found 0.050 rad at tt, 0.054
at ff_hot and 0.046 at ss_cold, with RGM b's fold the largest part (1.2 to
1.3 deg). By 1/(1 - Q phi) that raises the gain by about 0.4 dB and Q by 5%,
which is what the benches read on the schematic before the cells were
drawn (+0.4 dB and Q = 0.96 at tt, ``func`` and ``drift``). The budget is
over, and the gain rows carry it. The OTA's bias was then lowered to bring Q
back (see "Q above its target once the cells were drawn"), and the whole run
of commit a372e36 (extracted) reads +0.42 dB at tt and at most +0.69 dB over
the mismatch samples against the 1 dB limit.

Headroom is shown by the ``headroom`` bench, which prints every device that
must saturate on z, x, p and bp and the tail cascodes against 4 U_T. The
results at the crossings are in the crossings table below.

DTMOS source-well current larger than the drain current
-------------------------------------------------------

The first pair devices (W = 16 um, L = 1 um, one finger) ran at
V_SG = 0.5 V, where the kit's source-well diode carried five times the drain
current at 27 C and thirteen times at 70 C. The current is almost all
sidewall (the area term of the p+/n-well diode is small), so it scales with
the source perimeter that does not face the gate. Every DTMOS device now has
two fingers around one shared source strip, so only the two short strip ends
count (ps = W + 0.58 um), L is 0.5 um, and W was raised four times to bring
V_SG down. The degeneration devices are drawn with both ends as strips shared
with the pair. At 27 C the well current is now about 5% of the drain current.
The vertical pnp of the same junction is not in the MOS model and is added
only by the ``dtmos`` bench.

Degeneration gated by vref alone gave a one-sided transfer
-----------------------------------------------------------

The first transconductor had one degeneration device between the split
tails with its gate and well at vref. With the input driven against a fixed
vref the input common mode moves with the signal, while the degeneration
device does not, so the transfer compressed on one side only (the on output
swung +1 nA and -6.6 nA for +-200 mV). The degeneration is now two halves,
one gated by each input, so it follows the common mode. In weak inversion
the output is then 2 sinh(v/UT)/(r + 1 + cosh(v/UT)) of the tail, and
r = B/a = 1.5 gives the flattest curve, which holds THD near 0.3% up to
about 50 mV on the input.

Gain at f0 of -2.6 dB from the well conductances
------------------------------------------------

With every ratio at one, the trimmed filter peaked at -2.6 dB. The DTMOS
wells of the pair devices load z and x (together about 8 nS on z and 3 nS on
x against gmR = 33 nS), and the CDU's p mirror lost 5% to its own well
current. The CDU was made to scale its output by 1.36 (p and n paths alike,
so its DC balance holds), which brought the typical gain to +0.2 dB. The well
conductances grow much faster with temperature than gmR, so at ff_hot (70 C)
the gain stayed at -3.5 dB. The later entries below take the ratio to 1.19.

THD of 2.5% once the CDU gain was raised
-----------------------------------------

The CDU's gain of 1.36 raised the core current at f0 by the same factor, so
z swung about 80 mV instead of 50 mV and the ``thd`` bench read 2.54% at tt
(2.39% at ss_cold, 2.06% at ff_hot). C1 was doubled to 160 pF and the RGM
and CDU currents with it, which halves the z swing and leaves f0, Q and the
gain as they were. THD is now 0.97% at tt and 0.99% at ss_cold, and the
supply power rose from 55 to 100 nW. Both figures are from ``signoff sim`` of
the ``thd`` and ``power`` benches on the schematic.

Trim LSB leg below the kit's least width
----------------------------------------

Scaling the OTA's trim unit down to 0.36 um gave an nfet_01v8 with no model
bin, and ngspice stopped with "could not find a valid modelname". The
reference diode was doubled to 260 um, so every unit is at least 0.72 um.

Binary-weighted trim steps are uneven
-------------------------------------

The trim sweep shows f0 steps of 0.94 Hz at the LSB and up to 1.71 Hz where
the 16 leg switches in (``trim_sweep`` at tt in the whole run of commit
25ac5a6, schematic). The legs are single devices of 1 to 16 unit widths, and
the narrow LSB devices carry less current per micron than the wide ones. The
steps stay monotonic and below 2.4%, so the nearest code is within 1.2% of
75 Hz. Legs built of repeated unit devices would remove
the error; that change is still open.

Control-language traps in the benches
-------------------------------------

Two ngspice traps made the first func run measure the wrong code. A ``>`` or
``<`` inside a ``let`` is an output redirection, not a comparison, so
``let on = x > 0`` wrote a file and left the code pins high. An ``alter`` of
``@vb$pin[pwl]`` is silently ignored, because ``$pin[...]`` reads as an index
of the variable, so the transient ran at code 0. The benches now use ``gt``,
``lt`` and ``ge``, and ``alter vb$pin pwl = [...]``.

Longer pair devices doubled the well conductance
------------------------------------------------

To cut mismatch, the pair devices were first made twice as long and twice as
wide (L = 1 um). The ``gout`` bench then read g_z + g_x at 49% of gmR instead
of 25%, because the longer devices need a higher V_SG for the same current,
and the well current grows exponentially with V_SG. The pairs went back to
L = 0.5 um and were made four times as wide instead, with four fingers around
two shared source strips. That raised the gate area four times and lowered
g_z + g_x to 17% at tt, so the CDU gain was brought down from 1.36 to 1.25
to keep 0 dB at f0.

Trim legs out of saturation at ss_cold
--------------------------------------

At ss_cold the plain PMOS bias diodes (W/L = 2) took 0.87 V, which left the
trim legs 0.13 V, so the legs and with them every bias current followed VDD.
The supply tone then read 51.5 pA at ss_cold against 50 pA. A first attempt
with shorter bias devices (W/L = 8, L = 8 um) raised the tone at tt to 33 pA
and was dropped. The bias devices are now W/L = 4 at L = 16 um, which gives
43 pA at ss_cold and 34 pA at tt (``psrr`` bench, schematic).

A planted fault that stops the bench
------------------------------------

The first planted fault ties the OTA's input wells to their source. The
filter then has no peak between 20 and 300 Hz, so the trim search stops with
an error. signoff counts a run that gives no value as no catch, so that fault
stays as a listed miss, and a second fault (the CDU's p-path copy drawn at
the size of its diode) moves the gain by -1.8 dB and is caught.

Gain at ff_hot lost in the CDU's p mirror
-----------------------------------------

After the steps above, function_corners still read -3.15 dB at ff_hot. The
``dtmos`` bench showed the CDU's p mirror as the leakiest device (134% at
70 C), and at 70 C its well current took a large part of the p-path current
before it reached z. The mirror went from L = 1 um to 0.5 um at twice the
width, so it runs at a lower V_SG, and every DTMOS device went back to two
fingers around one shared source strip, which halves the sidewall that does
not face a gate. The gains then read +1.22, +1.16 and -0.39 dB (tt, ss_cold,
ff_hot), so the CDU ratio came down to 1.19 and the OTA bias rose by 10% to
lift Q at ff_hot. The whole run then met function_corners (+0.78, +0.75 and
-0.87 dB) and q_mismatch, and dtmos_leak fell from 156% to 59%. The planted
fault that draws the p-path copy at the diode's size moved the gain by only
-1.5 dB after this change, so it no longer fails function_tt; it stays as a
listed miss beside a new fault that does.

Trim codes crowded at the bottom at ff_hot
------------------------------------------

With the OTA bias raised, the mismatch run selected codes 2 to 5 at ff_hot
(10 to 13 at tt, 18 to 22 at ss_cold), which left almost no room for a fast
die with low MIM capacitance. Every trimmed unit was scaled down by 6%, so
the codes moved up by about four. The whole run of commit 25ac5a6 selected 5
to 8 at ff_hot, 14 to 17 at tt and 23 to 27 at ss_cold, and the worst
selected f0 error over the 90 samples was 1.08%.

Extracted C1 and C2 5% above the schematic
------------------------------------------

The first draw of ``caps`` placed the generator's units with their full
top-plate contact, so m4 covered almost all of each capm, and gave both nets
1.5 um channels (a version that was not committed). Its extracted netlist
carried 7.95 pF of wiring on z and 4.30 pF on x, so at tt C1 read 168.2 pF
and C2 84.5 pF against 160.0 and 80.0 pF on the schematic, and C2/C1 read
0.5026 (``signoff sim signoff/caps.toml caps --corner tt``, extracted).
About 90 fF a unit of that is Magic's m4-to-m3 overlap capacitance
(84 aF/um^2) counted under the top plate, where the capm lies between the m4
and the bottom plate and the MIM model already holds the plate's own
capacitance. The generator's ``ccov`` sets the contact's share of the width,
so the units are now drawn with a contact over 10% of it, which removes most
of that excess. The z channels were then widened to 3.4 um against 1.0 um for
x, so that both nets carry about the same wiring per unit. At tt the
extracted C1 is now 162.3 pF, C2 81.3 pF and C2/C1 0.5006.

The drawing was made when C1 had 88 units on z and C2 44 on x. When the
rewired loop exchanged the two (C1 = 80 pF on z, C2 = 160 pF on x), the same
drawing was kept with the two nets' names exchanged, and the row now holds
C1/C2.

Rewired loop misses its noise row
---------------------------------

Moving the input to n and the DTMOS mirror into the feedback changed which
devices weigh in the output noise, and the ``noise`` row (10 pA over
0.5-150 Hz) has not been met since. Four versions were measured with the
``noise`` bench at tt on the schematic, none of them committed:

1. C1 = 160 pF on z and C2 = 80 pF on x, as before the rewire: 40.9 pA. The
   OTA's noise reaches bp with a weight of about 0.5 through x.
2. C1 and C2 exchanged (80 pF on z, 160 pF on x) and the RGMs at 40 nS:
   19.4 pA.
3. RGM a's fold diodes and copies at 1,920 um^2 each: 17.2 pA, but THD rose to
   2.5% and the gain to +0.76 dB (next entry).
4. Folded-cascode folds (lvt current sinks with common-gate devices): THD
   1.05%, but 28 pA from the sinks' own bias chain.

The committed circuit keeps simple mirror folds of 640 um^2 and read
17.5 pA at tt, 15.6 pA at ss_cold and 20.5 pA at ff_hot on the schematic,
and 17.7, 16.1 and 20.8 pA with every cell extracted (whole run of commit
a372e36). By hand, the
class-A output chain (I_OB near 3.7 nA through the fold diode and the op
copy) gives about 6.5 pA on its own, the bias and trim chain about 9 pA and
the OTA about 11 pA. The plan's 8.9 pA needs every current and both
capacitors doubled, which takes the power near the 200 nW limit and the MIM
area to twice its 0.21 mm^2. The next entry spends the power held back.

Noise row with the power held back
----------------------------------

The noise bench's reference now carries its shot noise (2qI of the PTAT
5 nA), and ``noise_split`` splits the input-referred figure by block and by
device, white and flicker apart. The committed circuit reads 17.83 pA at
tt, 17.15 pA at ss_cold and 19.99 pA at ff_hot (whole run of commit
511de7c, extracted). At tt the split is RGM a 11.71 pA, the OTA 10.05, the
trim cell 8.15, the reference 2.94, the CDU 1.97 and RGM b 0.97 pA, with
11.29 pA white and 13.80 pA flicker (``make blocks`` of the same run). About
85% of the power lies in 0.5-2 Hz, where only noise that reaches bp without
the band-pass shape counts. The largest devices are RGM a's op copy and
side-1 fold diode (about 40 pA^2 each), the base legs of RGM a's trim
output, the OTA's xp copy and fold diode, the reference diode and RGM a's
bias diode.

Every lever below was tried once on the schematic at tt. Attempts 1 to 3
build on each other from the circuit before the trim cascodes (17.76 pA),
and the others start from commit 511de7c (17.69 pA). None of them is
committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise at tt
     - White / flicker
     - Power
     - What else moved
   * - 1. Bias lines at four times bp's DC: RGM a and b trim units 10 um
       wide, RGM bias diode W = 256 um
     - 16.20 pA
     - 10.27 / 12.54
     - 129 nW
     - code 10
   * - 2. As 1, and RGM a's core at twice the signal scale (k = 2): op a
       half copy (25/20 under 60/1), C1 = 160 pF, the CDU's z path scaled
     - 15.84 pA
     - 9.38 / 12.76
     - 164 nW
     - THD 1.22%, gain +0.52 dB. With the half copy at W = 20 um its
       flicker doubled (16.35 pA)
   * - 3. As 2, and the OTA at 1.5 times its current with C2 = 240 pF
     - 15.81 pA
     - 8.94 / 13.04
     - 179 nW
     - THD 1.24%, gain +0.50 dB, margin 56.5 deg
   * - 4a. OTA's xp as side 1 less a mirrored side 2, OTA current halved
     - 16.77 pA
     - OTA 8.22 pA
     - 90 nW
     - gain +0.79 dB from the new pfet diode's pole near 1.3 kHz
   * - 4b. The same at today's current, C2 = 320 pF
     - 16.45 pA
     - OTA 7.28 pA
     - 104 nW
     - gain +0.55 dB, margin 53.4 deg, OTA gm row window no longer fits
   * - 5. RGM a's four fold devices degenerated by res_high_po of
       27 MOhm (0.1 V), both sides
     - 14.98 pA
     - 9.61 / 11.49
     - 97 nW
     - THD 1.58%, compliance 0.21 V, about 90,000 um^2 of resistor. At
       0.2 V THD is 16.6%, because the DTMOS pair leaves saturation
   * - 6. RGM bias line filtered by an off switch and 13 pF
     - 14.63 pA
     - 8.77 / 11.71
     - 97 nW
     - the models leave the switch's noise out. With a 4kT/R source
       across the switch in a one-off deck ff_hot reads 30.4 pA, and the
       line no longer follows the trim code or temperature
   * - 7. Twice and four times the gate area on every bias-line device
     - 16.74 / 15.93 pA
     - 11.33 / 12.32 (twice)
     - 97 nW
     - start-up 41.6 / 46.5 ms at ss_cold, ff_hot 18.5 / 18.4 pA

The device figures moved as the hand estimates said. In attempt 5 each
device's share fell by 1/(1 + V_R/U_T)^2, and in attempt 7 the flicker fell
as 1/(W L). In attempts 1 to 3 the white noise fell with the current, while
the flicker stayed near 13 pA, because a device's flicker current goes as
I^2 and its weight at the input falls by the same factor. res_xhigh_po was
not used in attempt 5, because in ngspice only its two heads make noise.

The floor at 200 nW comes from taking the best lever for each block and
assuming that the others add nothing. With degeneration and four times
the bias area, RGM a comes to about 6 pA. The OTA with the differential xp,
1.5 times the current and a doubled C2 comes to about 6 pA. The trim cell
with its lines at four times bp's DC comes to about 5 pA, of which the
reference diode's shot noise alone is 2.9 pA. The reference adds 2.9 pA
and the CDU and RGM b 2.1 pA. In quadrature that is about 10.5 pA at tt
and 11.8 pA at ff_hot (the committed circuit's ratio between the corners),
at about 186 nW. It also takes 640 pF of MIM (2.7 times today's) and
0.09 mm^2 of poly resistor. Even on paper the row misses its 10 pA at both
corners, and the 9 pA that the margin asks for by more, so the row stays on
the pending list with the committed circuit's figures. The class-A output is what sets this floor.
bp carries I_OB, and the relative noise of every stage that sets I_OB
reaches the output unshaped below 2 Hz, so the next step is an output
stage whose DC does not come through the signal mirror.

Noise split lost the kit's resistors
------------------------------------

The first ``noise_split`` read resistor contributions only by the names
that a top-level resistor gets (``onoise_rrefn``), so a kit resistor inside
a cell (``onoise_r.xdut.xra.xr1.rbody``) fell out of the sum without a word.
The degeneration attempt above found it. The bench now reads both forms,
stops on a contribution of no known kind, and stops when the devices do not
sum to the total within 1%.

Large fold diodes distort op
----------------------------

RGM a's op is a copy of the fold diode on side 1. With 1,920 um^2 in the
diode and its copy, the fold node's pole came down to a few hundred hertz,
and because the diode's conductance follows its current, the pole moves
over the signal period. The ``thd`` bench read 2.5% at tt, where the second
harmonic dominated, and the gain at f0 rose to +0.76 dB from the extra lag.
The folds went back to 640 um^2 (40/16 with a 120/1 self-cascode), which
gives 1.4% and +0.4 dB.

Self-cascoded lvt diodes need a wide top device
-----------------------------------------------

A self-cascoded lvt diode with its top device at L = 0.5 um did not act as
one long device. nfet_01v8_lvt has a strong reverse short-channel effect at
that length, so the top device's threshold sat above the long bottom
device's, and the bottom device left saturation. The top device is now
L = 1 um, with a W/L about 100 times the bottom device's (120/1 over 40/16),
so it works deep in weak inversion and the bottom device stays saturated.

GMIN across the pnp copies in the dtmos bench
---------------------------------------------

After the move to L = 0.2 um the ``dtmos`` bench still read 3.35% at tt and
70 C, with the pnp collector current five times the source-well current and
nearly proportional to the device width, whatever its V_SG. ngspice puts
GMIN (1e-12 S) across every junction and multiplies it with the instance's
m, so each pnp copy drew about 1 pA per volt of collector-base voltage per
unit emitter. A single-device deck at 5 nA and 70 C showed the collector
current falling from 42 pA to 8 pA (W = 60 um, L = 0.2 um) with GMIN at
1e-16 S. The bench now sets GMIN to 1e-15 S, and reads 1.08% at tt, 1.37% at
ss_cold and 1.00% at ff_hot, all at 70 C.

Degeneration strips facing the field
------------------------------------

The schematic first gave each degeneration half the junctions of strips
shared with the pair (as = 0.145 um^2 and ps = 1 um per um of width). With
one n-well per gate net that can't be drawn, because each half sits in the
well of its own gate and its s2 end can't share a strip with the pair device
in the other well. The first drawing of ``rgm`` and ``ota`` gave each half
two strips of its own, each with a long edge to the field, which doubled the
junction area and put about 240 um of field-facing sidewall on each source
node. With the schematic set to those values, ``func`` read -0.10 dB at tt
(code 19) and -1.32 dB at ff_hot (code 7) against +0.42 and +0.31 dB before.
Each half now has eight fingers. Its inner strips face gates on both long
edges, so only the two outer strips face the field, and xmda has its outer
strips on s2 while xmdb has them on s1, so each source node carries the same
share. The field-facing sidewall per half falls to about 30 um (RGM) and
50 um (OTA).

OTA trim unit in the narrow-width region
----------------------------------------

The OTA took its bias from trim units of 0.81 um against 2.5 um for the
other outputs, and the review of the rewired structure (design review, last
table) measured I_ota/I_rgm moving by -4.3 to -7.2% from 0 to 70 C and 9%
apart between ss and ff at 27 C. That ratio sets Q through the square root
and adds to the f0 drift. The OTA's legs are now built of the same 2.5 um
unit, and its bias diode was made 41.36 um wide instead of 13.4 um, so its
tail currents stayed where they were at tt.

Q above its target once the cells were drawn
--------------------------------------------

With every cell extracted and the OTA on the common trim unit, the whole run
of commit 4ed31ff read Q = 1.00 at tt over supply and temperature
(``drift``) and up to 1.135 over the mismatch samples, against 1.15. The
loop's excess phase raises Q by about 6% above the ideal loop's, and the
OTA's gm had been set for the ideal loop. Q goes as the square root of the
OTA's gm, so the OTA's bias diode went from 41.36 to 46.8 um, 12% less OTA
current. The whole run of commit a372e36 (extracted) then read Q = 0.93 to
0.95 over supply and temperature (``drift``) and 0.88 to 1.06 over the
mismatch samples, and the trim codes moved up by about four (16 at tt, 24 at
ss_cold, 10 at ff_hot).

Planted faults on drawn cells
-----------------------------

Once a cell is drawn, the rows simulate its extracted netlist, so a patch to
its schematic changes nothing that they see. The new ``rgm_op_copy_short``
is therefore a patch of the RGM's layout script, which the fault's build
draws again, and function_tt catches it. ``cdu_p_copy_ratio`` and
``cdu_p_copy_length`` still patch the CDU's schematic and now move nothing.
In the drawing the p-path diode and its copy are one six-finger device with
one width and one length, so neither slip can be drawn as such, and both
stay on the pending list as misses. ``ota_well_to_source`` was first drawn
into the OTA's layout script as well, but the script's own check then found
a gate stub crossing a source stub and stopped, and a failed build is no
catch, so it also patches the schematic again and is a miss. With the OTA
still schematic (faults run of commit fd3b086) it gave a figure and
function_tt passed. In the rewired loop the gain at f0 rests on alpha_n and
on RGM a's op over on, not on the OTA, and the trim takes up the OTA's loss
of gm.

Crossings
---------

``make crossings`` runs the shortest benches and thd at the specification's
crossings, outside CI. The table holds its run on commit da23cb1 (13 minutes
on 6 jobs, beside a two-job simulation for most of it, every cell
extracted). The ss crossings carry high resistance and capacitance and the
ff ones low, except the last two, which set the transistors against the
passives. ss_lowcap is ss at 1.0 V and 0 C with low resistance and
capacitance, and ff_highcap is ff at 1.2 V and 70 C with high resistance and
capacitance. The dtmos bench runs at 70 C and the gout bench at 0, 27
and 70 C at every crossing, because their rows say so. The gain is
function_corners' figure, and headroom is the least margin over 4 U_T that
the ``headroom`` bench prints.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain at f0 (dB)
     - dtmos leak at 70 C (%)
     - g_z + g_x, worst (%)
     - gm slope OTA / RGM
     - Headroom (mV)
     - THD (%)
   * - ss, 0 C, 1.0 V
     - 25
     - -0.12
     - 1.56
     - 2.21
     - 0.989 / 0.989
     - -18 (miss)
     - 1.32
   * - ss, 0 C, 1.2 V
     - 25
     - -0.11
     - 1.56
     - 2.19
     - 0.989 / 0.989
     - 145
     - 1.29
   * - ss, 70 C, 1.0 V
     - 25
     - -0.28
     - 1.56
     - 2.21
     - 0.988 / 0.988
     - 29
     - 1.02
   * - ff, 70 C, 1.0 V
     - 11
     - -0.21
     - 1.00
     - 1.22
     - 0.987 / 0.987
     - -19 (miss)
     - 1.45
   * - ff, 70 C, 1.2 V
     - 11
     - -0.22
     - 1.01
     - 1.20
     - 0.987 / 0.987
     - -18 (miss)
     - 1.43
   * - ff, 0 C, 1.0 V
     - 11
     - -0.11
     - 1.00
     - 1.22
     - 0.987 / 0.986
     - 2
     - 2.10 (miss)
   * - ff, 0 C, 1.2 V
     - 11
     - -0.10
     - 1.01
     - 1.20
     - 0.987 / 0.986
     - 98
     - 2.05 (miss)
   * - ss_lowcap
     - 8
     - -0.07
     - 1.93
     - 2.21
     - 0.989 / 0.989
     - -12 (miss)
     - 2.40 (miss)
   * - ff_highcap
     - 29
     - -0.28
     - 0.80
     - 1.20
     - 0.987 / 0.987
     - -9 (miss)
     - 1.00

THD is over 2% at ff and 0 C and at ss_lowcap, the cases with the least
trimmed current against the 2 nA input (see "THD above 2% at the lowest
trimmed currents"); every other row that the benches judge is met. The
headroom misses are two kinds of leg. At ff and 70 C, and at ff_highcap,
p sits near 0.19 V, and the top device of RGM b's on copy, which drains
into p, has about 3.4 U_T instead of 4. p is the self-cascoded lvt diode of
the CDU's p path, about 120 nS, so the leg's loss of output resistance
costs little current. The ``on_loss`` bench measures it on a copy of RGM b
held at the filter's levels, as the leg's current with its drain at p
against 0.2 V above p. It reads 0.32% at tt, 0.43% at ss_cold and 0.27% at
ff_hot (``make blocks`` of the whole run of commit da23cb1, extracted). At
ss and 0 C and at ss_lowcap the trim outputs' lvt cascodes sit under their
floor, 18 and 12 mV at worst, while the legs and cascode as one stack keep
their margin. Both cases are on the pending list rather than mended.
dtmos_leak at ss_lowcap, 1.93% against 2%, is the thinnest met margin of
the run; the low capacitance makes the search pick code 8, and the smaller
currents leave the wells' share larger.

f0 followed the supply through the trim legs
--------------------------------------------

The drift logs of commit 107a9eb (whole run, extracted) put f0 2.9% higher
at 1.2 V than at 1.0 V, at 27 C and every corner, about 14.5%/V against the
plan's 10%/V. Each trim output drained straight into a block's pfet bias
diode, so the legs' V_DS sat at VDD less that diode's V_SG and followed the
supply one for one. The ``headroom`` bench now lists the legs of every
output, and the outputs and the reference diode now sit under lvt
self-cascodes gated by iref (five 32/4 devices an output, eight on the
reference, so both run at one current density at code 13). The legs then
hold about 80 mV at every corner. The whole run of commit 511de7c
(extracted) has f0 0.48% higher at 1.2 V than at 1.0 V at tt, 0.51% at
ss_cold and 0.55% at ff_hot, about 2.6%/V, and f0_drift's worst figure fell
from 10.8% to 8.5% (ff_hot, 70 C, 1.2 V).

At ss_cold and 1.0 V the pfet diodes leave only about 0.14 V on the trim
outputs, and the cascodes on their own sit 17 to 33 mV under 4 U_T
(``headroom`` in ``make blocks``, same run). The legs and cascode as one
stack keep 45 mV over their floor there, and the f0 figure above is taken at that corner, so the
case is listed in the pending list rather than mended.

The logs of commit 107a9eb also put f0 17 to 18% higher at 70 C than at
0 C. The PTAT reference takes U_T out of every gm to first order, so f0
should be nearly flat. With the cascodes the figure is +11.4% at tt, +8.8%
at ss_cold and +14.5% at ff_hot at 1.0 V (``drift``, same run). The
``model`` bench now prints the block figures at 0, 27 and 70 C. At tt from
0 to 70 C the OTA's gm rises 12.3%, gmR of RGM a 12.3% and of RGM b 11.4%,
while C1 and C2 do not move (model bench, same run). A one-off
operating-point deck on the schematic netlist of the same commit (not part
of the project) puts the tail currents 3.6% higher against the PTAT line at
70 C than at 0 C, so the bias mirrors give about a third of the drift. The other two thirds are gm
over tail current at a fixed I/T, about 8% up over the range, which the
weak-inversion law gm = I/(n U_T) does not show. That part belongs to the
DTMOS pairs and their degeneration, and it is the same in every
transconductor, so Q stays within 0.934 to 0.942 over the range at tt
(drift_q, same run).

Two loops in the stability bench
--------------------------------

RGM a is closed on itself (in = on = z), so its fold pole sits in a loop of
its own that the stability bench did not break. The bench now runs Tian's
measurement twice, once in the filter loop and once with a probe between
RGM a's on and z, and the row takes the smaller margin. On the schematic
(commit bc22dcf) the filter loop has 54.2, 54.6 and 53.8 deg and RGM a's
loop 84.6, 85.0 and 84.1 deg at tt, ss_cold and ff_hot.

The first run of the second probe read 444 deg. ngspice's ``cph`` unwraps
the phase along the sweep, and in RGM a's loop it had passed through a full
turn before the crossing, so the measurement now folds the phase into
-180 to +180 deg before it reads the margin. The known-answer deck for the
measurement (a resonant loop with a set margin) first gave no AC response at
all, because the node between its probe halves had no DC path to ground.
It now has 1 GOhm there.

Model f0 1.2% below the transistors
------------------------------------

The first model held each block at vref and read its figures at the tone. At
code 13 it gave f0 = 70.58 Hz against 71.44 Hz for the whole filter (tt,
extracted, the model's decks run on the header and netlist of a ``signoff
sim`` of commit 7753fc7). In the filter the input shunt draws v(n)/1 GOhm,
about 0.25 nA, from n, and the loop returns it through RGM b, so x sits
6.4 mV above vref and RGM b's gm is 2% higher than at balance. The block
deck now sets that operating point itself. It moves x until RGM b's on
returns what balances z, with the p current from a source on the CDU's p,
and the model then read 71.02 Hz, 0.6% low.

Model f0 0.6% low from the ripple on vref
-----------------------------------------

vref is a narrow lvt diode at about 0.8 nA, some 40 MOhm, and the wells and
sources of every DTMOS pair load it. An AC run of the whole filter with sense
sources at each block's output (tt, code 13, extracted) showed vref moving by
about 1% of the signal on z and x. Every transconductor reads against vref,
and the block deck's holding sources had followed it, so the model lost
that ripple. vref is now a node of the model. The deck holds it at the tone
through 1 F and reads the current that each block pushes into it, its own
admittance and every block's answer to it. The model then gave 71.46 Hz at
code 13 and 74.64 Hz at code 16 against 71.44 and 74.62 Hz, 0.03% high.
Its input noise at code 16, 17.69 pA, is within 0.1% of the noise bench's.
The same fix serves the grouped drives. To spend one operating point on
several ports at once, ports that the filter joins are driven together, and
with vref following them C1 had read 0.4% high and Q 1% high.

Production trim one code low with a 2 nA tone
---------------------------------------------

The first ``make trim-transistors`` (tt, ss_cold and ff_hot at their own
supply and temperature, extracted, trim controller with a nominal lag of 4
clocks) drove the filter with the full-scale 2 nA tone. Every search ended
one or two codes below the nearest code, 1.3 to 2.1% off 75 Hz. At tt and
code 15 the AC phase at 75 Hz gave a lag of 6.86 clocks, a transient with a
0.2 nA tone 6.53 and one with 2 nA 4.34, the same with a tighter reltol. The
2 nA tone swings the output by about half of its 3.8 nA DC, and the
fundamental then leads the small-signal response by about 2 clocks, which is
about one code. The model and the specification's f0 are small-signal, so
the production tone is now 0.5 nA. The run also took the process corners at
their own supply and temperature, while production trims at 27 C and 1.1 V,
so the target now runs at those.

With 0.5 nA the search at ss stopped with error. Its comparator had compared
the load's voltage with a low-pass copy of 0.5 s poles, and a trial code
moves I_OB by up to a quarter, more than the smaller tone, so the sign
stopped switching. The comparator now compares with the load's mean over
the last tone period, the integral less its copy delayed by a matched line,
which follows each code within one period and has no ripple at the tone.

The nominal lag was then set three ways (each run of ``make
trim-transistors`` at 27 C and 1.1 V, and ``trim_model`` at the same
commit). The outside-loop lag alone, 3.5 clocks, found the nearest code on
transistors at all three corners but code 17 on the model at tt, 0.92% off.
The model's lag at the tone of a filter whose f0 is 75 Hz is larger, 4.25
clocks at tt, because the loop's excess phase puts the peak-gain frequency
about 0.5% above the zero of the loop's phase. With 4.25 the model finds the
nearest code at every corner and the transistors do at tt and ff, but at ss
they stop at code 23 (0.99%) where 24 (0.27%) is nearest. The transient
reads 0.3 to 0.7 clocks less lag than the AC phase even at 0.2 to 0.5 nA,
which is not yet explained. The controller keeps 4.25, the model's figure,
and the ss result is recorded as it came out in the datasheet.

Output taken from C2's current
------------------------------

With bp a copy of RGM a, bp's DC carried the relative noise of every stage
that set it, and seven levers on that structure could not get under about
10.5 pA on paper (entry above). The output is now C2's current. C2 sits
between x and the sense node s, the ``sense`` cell holds s with a
regulated cascode (an lvt cascode from s to bp whose gate a one-device lvt
booster drives from s), and bp sinks the cell's DC I_S less the current
that x pushes into s. At DC the second integrator holds C2's current at
zero, so a noise current that enters the loop at x, z or n reaches bp with
the band-pass shape, and only the sink and the reference chain that sets
it reach bp unshaped. I_S comes from an untrimmed leg of the trim cell's
reference mirror (port ib_s) wired straight to s, with no switch, cascode
or mirror between it and the reference diode. RGM b reads x against s, so
the sense impedance and the cascode's V_GS stay out of the loop, and RGM
a's op is now a quarter-size copy into a diode like RGM b's. The booster is
the same device type and length as the CDU's vref diode at twice its width
and the same current from the CDU's bias line, so s sits about 35 mV under
vref at every corner and x with it.

The sink was sized on the schematic with ``noise_split`` at tt, ss_cold and
ff_hot, first with 64 units of the trim array's own 2.5/8 um:

.. list-table::
   :header-rows: 1

   * - Sink
     - I_S at tt
     - Noise (tt / ss_cold / ff_hot)
     - Sink's share at tt, white / flicker
   * - 64 units of 2.5/8 um
     - 3.23 nA
     - 8.45 / 7.77 / 9.72 pA
     - 4.36 / 4.26 pA
   * - 64 units of 5/16 um (same W/L, four times the area)
     - 3.78 nA
     - 8.57 / 8.03 / 9.67 pA
     - 4.76 / 2.48 pA
   * - 54 units of 5/16 um
     - 3.19 nA
     - 7.61 / 7.14 / 8.59 pA
     - 4.37 / 2.28 pA

The 2.5/8 um units made as much flicker as white noise. The longer units cut
the flicker as expected, but at the reference diode's gate voltage they
carry 17% more than the W/L ratio says, so I_S and its white noise rose
with them until the unit count came down. The 54 units left 2.99 nA at
ss_cold (0 C) against the 2.7 nA that the +1 dB peak needs; the booster
later took two more (below). The sink's 1 Hz flicker at bp is 23 fA/rtHz
against its own 2qI of 32 fA/rtHz at tt.
The reference diode is now the other large device (4.5 pA at tt, half of
it flicker); it stays at the trim array's units, because a longer diode
would move every trim output with it.

On the schematic the booster is compensated by a MIM on its output, the
loop's dominant pole. A 30 by 30 um unit left 86 deg at rest and 76 deg at the trough, but
the sense impedance came to 1.84 / 2.16 / 1.51% of 1/(w0 C2) at f0 and
3.52 / 4.17 / 2.88% at 2 f0 (``stab`` on the schematic, C2 of 50 units,
commit f30982c's parent). An 18 by 18 um unit brought them to 0.89 / 1.02 /
0.76% and 1.46 / 1.72 / 1.22% with 78 to 79 deg at rest and 59 to 63 deg at
the trough (commit f30982c, schematic). The impedance rises with frequency
above the booster's pole, so the 2 f0 figure, not the f0 one, set the size.

With gm = gmR and C2 = C1/Q^2 (50 units) the model gave Q = 0.994 and
+0.34 dB at tt (``model`` on the schematic, working tree before commit
b3c38cb). The loop's excess phase, 0.059 rad at f0 from the OTA's and RGM
b's folds and the p path, raises both Q and the gain by 1/(1 - Q phi). The
OTA's bias diode is now 4% wider than RGM's, so gm = 0.96 gmR, and C2 has
54 units: Q 0.933 / 0.924 / 0.942 and -0.03 / -0.07 / -0.02 dB at tt /
ss_cold / ff_hot (same bench, the tree that commit b3c38cb took).

The trim controller's nominal lag was taken from the model of the old
output (4.25 clocks). The model's lag at the tone of a filter whose f0 is
75 Hz is now 3.96 clocks at tt (``trim_model`` on the schematic, commit
61ad08e's parent), and the controller takes 16 quarter clocks off. On the
extracted cells the model reads 4.01 clocks at tt (whole run of commit
45ae919), and ``make trim-transistors`` at commit f6f7b6e found the nearest
code at ss and ff and the code below it at tt (0.85% against 0.51%).

The first whole run on the drawn sense cell and caps (a clean clone of
commit 8267b28, with the 18 um compensation and 54 sink units) met every row
but one: the booster kept only 38.6 deg at the trough at ss_cold, extracted,
against 59 to 63 deg on the schematic. The extracted x node carries about
1 pF of C2's bottom plates and wiring, which s drives through C2, so the
loop's second pole at the trough fell to about 2 kHz. The booster's damping
at the trough goes as the trough current over that capacitance, and the
impedance at 2 f0 as the booster's gain-bandwidth, so a larger MIM alone
trades one row for the other: 22 um gave 45.2 deg at 2.58% (``stab`` on
the extracted cells at three corners, working tree of commit 45ae919's
parent). Two more sink units raise the trough current at ss_cold from 0.75
to 0.86 nA. The committed 56 units and 22 um give 47.5 deg at 2.49% at
ss_cold, and the noise at ff_hot rose from 8.43 to 8.64 pA.

With the output moved, the whole run of commit 45ae919 (extracted) meets
every row of the specification. Noise is 7.84, 7.31 and 8.64 pA at tt,
ss_cold and ff_hot, against 17.83, 17.15 and 19.99 pA before the move, with
the sense sink, the reference diode and the reference giving most of it at
ff_hot (5.65, 5.07 and 2.98 pA) and every block in the loop under 2 pA.
Power fell from 96.9 to 86.7 nW at tt, because the OTA now runs at RGM's
current and RGM a's op is a quarter-size copy.

The planted faults followed the output. RGM a's op no longer feeds bp, so
the layout slip that drew its copy short (rgm_op_copy_short) moved to the
copy that now sets the gain, the OTA's xp copy (ota_xp_copy_short, caught
by function_tt). Two slips on the macro's top level, which the models
configuration simulates as a schematic, are new: RGM b biased from RGM a's
trim output, which the model's block deck does not share, so model_f0
reads 40% between model and transistors (schematic, tt); and C2's s plate
on VSS, which leaves bp with the sink's DC alone, -56.6 dB at f0 in
function_tt (schematic, tt, both at commit 61ad08e).

Three benches failed on the way. The dtmos bench still held RGM b's side-2
gate at vref and read 3.19% for RGM at tt and 70 C; at s it reads 1.18%.
``noise_split`` lost its noise plot when an operating point ran before the
noise analysis, so the sink's current is now read after the densities are
written. The stability bench read C2's current and Z_s from one AC sweep
of two points and found a scalar, and after a second analysis it could no
longer see the first one's vectors; it now runs one point per analysis and
carries C2 over in a control variable.

C2's top row left open
----------------------

The caps array went from 8 rows of 12 (50 units of C2) to 7 rows of 14 for
54 units. Its script ends the s and x spines at the last gap of the 8-row
array, rows - 1, which in a 7-row array is a VSS gap, so the 6 units of C2
in the top row hung on a channel that reached neither spine. The first whole
run on the 7-row array (a clean clone of commit c435356) failed the caps
cell's LVS, read C1/C2 = 0.919 for 0.815, and with the top row's s plates
floating the filter lost its shape: the trimmed benches ended at code 0 or
31 and the noise bench read 23 nA. The spines now
end at the last gap of each kind whatever the row count.

The next whole run (a clean clone of commit 2e49576) failed the same way
with every unit wired. The top row of dummies took its VSS stubs into a gap
above the array that the script never drew, so 16 dummies sat on floating
bottom plates. LVS drops dummies and the caps cell's own bench still passed,
but the macro's operating point found no DC path for those nets and every
node came out at 0 V: putting the schematic caps in place of the extracted
ones, cell by cell in the failed run's netlist, brought the operating point
back. With an odd row count the script now draws that gap as a VSS tooth
for the dummies alone and runs the VSS spine up to it.


THD above 2% at the lowest trimmed currents
-------------------------------------------

The thd row is met at its own corners (1.35, 1.32 and 1.43% at tt, ss_cold
and ff_hot), but row thd_cold, the same bench at 0 C and both ends of the
supply at every process corner, reads 2.10% at ff, 0 C and 1.0 V and 2.05%
at 1.2 V (code 11), against 2% (whole run of commit da23cb1, extracted). At
tt and 0 C it reads 1.61 and 1.57%, and ``make crossings`` on the same
commit reads 2.40% at ss_lowcap, ss transistors with low R and C at 0 C
and 1.0 V (code 8). The second harmonic led, 1.81% at ff, 0 C and 1.0 V
(``signoff sim`` of ``thd`` at commit 9aa6988, the same circuit,
extracted). Over these cases THD went roughly as the inverse square of the
trimmed current. The input is a fixed 2 nA, while the PTAT bias is least at
0 C and a die with low MIM capacitance selects a low code, so the cores'
current swing is largest against their DC there. The miss stands: row
thd_cold is on the pending list with the ff figures.

A one-off deck of the whole filter at ff, 0 C, 1.0 V and code 11 (the
extracted cells of commit 9aa6988, not part of the project) put zero-volt
sources at every block's ports and fitted each block's output current to
its input and the input's derivative. The OTA, RGM a, RGM b and the CDU
each left about 1% of second harmonic of their own. The OTA alone, driven
at z with the filter's 58 mV, gave 0.99% second harmonic at 75 Hz, 0.25%
at 7.5 Hz and 0.23% from its DC transfer, so most of it is dynamic. Each
side of a core drains into a fold diode whose pole, near 3 kHz here, moves
with the side's current, and that current swings by about three quarters
of its DC. Putting a linear source with the fitted gm in place of one block
at a time gave 1.15% for the OTA, 1.71% for RGM a and 2.37% for RGM b,
whose own share partly cancels the others. The OTA also made most of the
third and fifth harmonics, because z swings about 1.9 n U_T at 0 C.

Three changes were simulated in the same deck, with the OTA and RGM
schematics, at ff (code 11) and at ss_lowcap (code 8):

.. list-table::
   :header-rows: 1

   * - Change
     - THD at ff, 0 C, 1.0 V
     - THD at ss_lowcap
     - Cost, and why it was left out
   * - none (schematic OTA and RGM)
     - 2.07%
     - 2.36%
     -
   * - fold diodes and their copies at L = 8 um in the OTA and RGM
     - 1.73%
     - 1.98%
     - twice the folds' flicker, and the copies that set the gain at half
       the area
   * - every loop current and both capacitors 1.2 times larger
     - 1.43%
     - 1.46%
     - C2 larger by 1.2 puts the sense impedance at 2 f0 near 3.0% at
       ss_cold by hand, against its 3%
   * - the OTA, RGM a and C1 at 1.25 times their current and size
     - 1.45%
     - 1.47%
     - about 9 nA and 11 MIM units; at 56/44, as committed, three of the
       trim outputs' cascodes sat 25 to 66% further under their floor,
       against the tenth that a listed miss may grow

The third change went in as commit d5ec908 and was undone by commit da23cb1.
gm, gmR_a and C1 grew together by 56/44, the nearest ratio that a symmetric
caps array gives, so B, Q and the gain at f0 stayed where they were and z
swung 44/56 as far. The rgm cell's bias diode went from 64 to 50.3 um and
the OTA's from 66.5 to 52.25 um, RGM b moved to a 1.965 um trim unit to keep
its current, and the caps array went to 7 rows of 16 columns. The whole run
of commit d5ec908 (extracted) read THD of 1.04, 0.98 and 1.13% at tt,
ss_cold and ff_hot and 1.45 and 1.41% at ff and 0 C (1.0 and 1.2 V), with
power up from 86.7 to 93.0 nW at tt. The narrower diodes carry the same
trim current at a higher density, so each one's V_SG rose and the trim
output that it sits on dropped by about 11 mV, which comes off the lvt
cascode under that output. That grows the listed miss trim_cascode_region.
Margin is V(ib_x) - V(x_c) against 4 U_T, as the ``headroom`` bench
defines it, at ss, 1.0 V, 0 C, high R and C, code 26, input at zero, with
the 5 nA PTAT reference and bp into the benches' load (one-off runs of the
headroom deck with the code held, schematic cells of commit 9aa6988 against
extracted cells of commit 05094e6, whose schematic cells gave the same; not
part of ``make`` or CI):

.. list-table::
   :header-rows: 1

   * - Trim output
     - Before (mV under 4 U_T)
     - After (mV under 4 U_T)
     - Growth
   * - ib_ota
     - 17.0
     - 28.2
     - 66%
   * - ib_ra
     - 18.8
     - 30.0
     - 60%
   * - ib_rb
     - 18.8
     - 23.5
     - 25%
   * - ib_cdu
     - 18.1
     - 18.1
     - none

The pending list's own figures, at each run's selected code at ss_cold,
went the same way: 16.3 mV (ib_ota) and 17.4 to 18.1 mV under 4 U_T
(``make blocks`` of the whole run of commit da23cb1, the circuit of commit
9aa6988, extracted) against 27.9, 29.6, 23.2 and 17.7 mV (``make blocks`` of
the whole run of commit d5ec908, extracted), and the stacks of legs and
cascode went from 60 to 62 mV over their floor to 48 to 60 mV. At ff, 0 C
and 1.0 V (code 11) the OTA's and RGM a's trim cascodes went from 3.6 and
1.9 mV over the floor (``make crossings`` on commit da23cb1) to 9 mV under
at worst (``make crossings`` on commit d5ec908), and at ss_lowcap from
12 to 24 mV under. No row guards that figure, and the change was left out.

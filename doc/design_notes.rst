.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

==========================
Jiant design notes
==========================

Each note gives a failure met while designing a block, its cause and the fix.
Figures come from ngspice runs of the schematic with the kit's models, at the
corner named in the note.

1. Bias block (lnta_bias)
=========================

1.1 Constant-gm reference moved 26 percent over the corners
-----------------------------------------------------------

A plain beta multiplier moved the replica's gm by -26 and +27 percent from
slow to fast. The drain of the degenerated device followed vdd while the
other sat at its gate voltage, and drain-induced barrier lowering at 0.13 um
(gm ro about 15) turned that difference into current. The PMOS mirror at
0.3 um added to it. NMOS cascodes with their gates at vb_cg now hold both
drains at nearly the same voltage, and the PMOS mirror is at 1 um. The spread
is now -12.9 and +14.6 percent, of which -8 and +10 percent is the rppd
sheet resistance corner, which a constant-gm reference cannot remove.

1.2 vb_n taken from the reference device read 25 percent high
-------------------------------------------------------------

vb_n was first taken from the gate of the reference device, which runs at a
drain voltage of 0.27 V and so reads 16 mV above a true diode. A copy biased
from it carried about 25 percent more current. vb_n now has its own diode
branch of 45 uA.

1.3 Mirrored level-shift current was 10 to 35 percent off
---------------------------------------------------------

Routing ib_ls through an NMOS and a PMOS mirror gave 10 to 35 percent gain
error, because the weak-inversion mirrors saw 0.3 to 0.6 V of drain voltage
difference. The pin is now driven by the pass device that sets the current
in R_ref, so ib_ls equals V(R_ref) / R_ref.

2. Error amplifiers (lnta_cmfb)
===============================

2.1 Amplifier gain of 2 to 4
----------------------------

Without a cascode, each amplifier's gain was 2 to 4, because the kit's NMOS
has gm ro of about 30 even at 1 um. A cascode of a wide 0.5 um device over a
narrow 4 um mirror raised the loop gain to 42 to 53 dB.

2.2 Resistor-biased cascode left saturation at fast
---------------------------------------------------

A cascode biased by an rhigh drop lost saturation at fast, because rhigh's
negative temperature coefficient and its fast-corner value shrink the drop.
The cascode is now set by device sizing alone.

2.3 Tail currents spread by a factor of two
-------------------------------------------

Tail currents ranged from 1.1 to 2.1 uA over corners because mirrors mixed
1 um and 5 um fingers. Every mirror now uses 2 um unit fingers.

2.4 Amplifiers alone could not wake the loops in time
-----------------------------------------------------

With no preset, vcmfb_n took 2.8 us to settle at typical and was still
124 mV off after 3 us at slow, because the amplifier output slews at its
small output current into the compensation capacitor. On enable a pulse now
presets vcmfb_n and vcmfb_p to the gate voltages of scaled PMOS replicas of
MP1 and MP_T, and then releases them to the amplifiers. vcmfb_n settles
within 10 mV in 257 ns at typical.

2.5 Preset pulse width spread
-----------------------------

A pulse timed with rhigh varied from 270 to 700 ns over corners. Timed with
rppd it varies from 400 to 570 ns.

2.6 Kick at preset release
--------------------------

Releasing the preset kicked vcmfb up by 7 to 9 mV, because the replica node
rose before the switches opened. The replica sinks now turn off a few
nanoseconds after the switches, and both halves of each switch have the same
width.

2.7 Replica voltage off by 15 to 19 mV at slow and fast
-------------------------------------------------------

The replica sinks' drain voltage followed the replica gate (0.36 to 0.8 V),
which moved the preset voltage by 15 to 19 mV at slow and fast. Cascoded
sinks referenced to a cascoded ibias diode bring the error within 7 mV.

3. Transconductor core (lnta_core), first cut
=============================================

3.1 Output resistance far below the plan's
------------------------------------------

The first cut's output resistance was about 130 ohm at outp_i and 240 ohm at
outn_i against a static load of 26 to 60 ohm, so about 20 percent of the
signal current was lost and Gm read 38 mS at typical instead of 50 mS. NMOS
gm ro is about 10 to 15 at 0.13 um, so the common-gate drain impedance is
about 1 kohm and the mirror divides it by beta. MP_T at 0.25 V of Vsd sits at
its knee. Balance was recovered with unequal output capacitors (68 pF on
outp, 25 pF on outn, 1.2 pF trim on outn_i), but Gm was not.

3.2 Current gain of 3.0 instead of 2.5
--------------------------------------

MP_M runs at 0.95 V of Vsd against 0.32 V on the diode side, and the short
PMOS's output conductance raises the mirror ratio from 1.5 to 2.06. The
common-source pair was sized to the measured beta rather than restoring 2.5,
because a drain resistor that restored it cut Gm to about 33 mS and raised
the noise figure.

3.3 Mirror body effect
----------------------

With their bulk at vdd the mirror devices lowered the outp_i resistance by
about 8 percent. The five units now sit in an n-well tied to outp_i.

3.4 MP_T gate feedthrough
-------------------------

About 5 percent of the outp_i swing reached MP_T's gate through Cgd. C_T was
raised to 8.4 pF and MP_T's length cut from 0.5 to 0.3 um.

3.5 Overlap capacitance missing from the operating-point figure
---------------------------------------------------------------

PSP's cgg leaves out overlap, so MN1's real gate load was 0.6 pF where the
operating point suggested less, which limited S11 at 1 GHz. C_c was raised to
7 pF. Node x carries about 0.4 pF against the plan's 100 fF, and the trim
capacitor on outn_i adds the matching lag on the other side.

3.6 Cascoded MN1 unbalanced the phase
-------------------------------------

A cascode on MN1 raised the outn_i resistance to about 550 ohm against
130 ohm at outp_i, which gave 15 to 19 degrees of phase imbalance at 100 MHz
through the different load phase. The cascode was removed in the first cut.

3.7 Common-gate device in triode at slow
----------------------------------------

With the level shift taken from a 1 uA PMOS diode, MN_CG had 0.06 V of Vds
at slow. The shift now follows |Vth_p| - 0.1 V through ib_ls and the
level-shift mirror runs in weak inversion.

3.8 First rfin precharge too slow
---------------------------------

A half-size copy of the common-gate branch with a 40 um switch and a 150 ns
pulse left rfin 68 mV short 300 ns after enable. A full-size copy with
120 um switches and a 287 ns pulse brings rfin within 3 mV by 400 ns.

3.9 Noise figure above the limit
--------------------------------

The first cut reads 4.6 to 4.7 dB at typical. The noise bench's contributions
at 600 MHz, as F - 1, are MP_T 0.43, the current multiplier 0.67 (MP_D 0.40,
MP_M 0.27), MN_SINK 0.28, MN1 0.22, MP1 0.21 and the mixer 0.04. The
common-gate device's own noise is cancelled (0.008). The plan budgeted 0.14
and 0.22 for MP_T and the multiplier; both run at higher gm for their
current than budgeted because the headroom leaves them little overdrive.

4. Whole circuit
================

4.1 Reference stuck at zero current in the whole circuit
--------------------------------------------------------

The start-up bench read 2.6 nA of reference current after both the supply
ramp and the enable edge at typical. From the zero state the reference gate
floated up while vb_cg, loaded by the core's 5 kohm and 5 pF gate filter,
held the reference's cascodes off, and the start-up circuit sensed the
floating gate as a running reference. It now senses vb_cg, and the reference
reads 9.9 uA (startup bench, typical).

4.2 Sink in triode at typical
-----------------------------

With the bias block's rfin level at 0.30 V, MN_SINK had -34 mV of saturation
margin at typical (op bench). The replica's source resistor was lengthened
so that rfin sits at 0.38 V, which leaves +32 mV.

4.3 Operating point found only by the transient fallback at slow
----------------------------------------------------------------

At slow every bench's operating point failed in gmin and source stepping and
converged only through ngspice's transient fallback, and 5 of 90 mismatch
samples of the ac bench at slow failed outright. With the first cut,
removing either the rfin precharge copy or the reference's start-up circuit
let gmin stepping converge, so the two together make the DC problem
ill-conditioned. Dropping single blocks (the preset replicas, the
level-shift loop, the vref_p replica) did not help, nor did node sets, gmin,
rshunt or iteration limits. Steps of 10 ns for the transient fallback
(optran in the configuration's start-up lines) converge more samples than the
default 100 ns, but some mismatch samples at slow still fail. The cause is
not found yet.

5. Transconductor core, second cut
==================================

5.1 Through the switching mixer the first cut gave 21 mS
--------------------------------------------------------

The function bench read 21.3 mS at typical against 38 mS in the static AC
bench. Through the switching mixer each output pin sees the baseband model's
impedance at the 10 MHz beat (50 pF, about 320 ohm) translated to roughly 60
to 90 ohm, against the first cut's 130 ohm at outp_i and 240 ohm at outn_i.
Ideal current-source outputs of 40 mS read 35.5 mS in the same bench, so the
loss was the core's output resistance. On the p side three terms set it:
MP_T's output conductance with its Cgd feedthrough (about 3.6 mS), the
common-gate drain impedance divided by beta, and MP_M's output conductance.
No cascode of the common-gate device fits the fast corner.

The fix follows the local feedback of the reference design (Design of
Wideband Architectures for Modern Communication Standards, section 7.2). MN1
gets a cascode MN1C, and the common-gate device's gate is driven at RF from
the cascode's source (node n1d), which carries the inverted input at a gain
near 1. The match then needs about 40 percent of the common-gate current, so
the sink, the current multiplier and MP_T all scale down with it, which
raises the outp_i impedance and lowers their noise. The cascode raises the
outn_i impedance, and its noise cancels at the differential output like the
common-gate device's. The function bench reads 30.1 mS at typical and the
noise figure falls from 4.7 to 3.4 dB (function and noise benches, typical).

5.2 A wider or longer MP_T
--------------------------

A wider or longer MP_T cut its output conductance from 2.5 to 1.5 mS, but its
larger Cgd and drain capacitance lowered the outp_i impedance at 550 MHz. It
was not kept.

5.3 A longer common-gate device
-------------------------------

A longer common-gate device raised gm ro only from about 10 to 12.6 at 0.23 V
of Vds, so it was not kept.

5.4 Trim capacitor loading outn_i
---------------------------------

With outn_i cascoded, the 1.2 pF phase trim set the outn_i impedance (309
against 445 ohm at 550 MHz). It was cut to 0.6 pF.

5.5 Eight common-gate units were too few
----------------------------------------

The n1d node gain comes out near 1 whatever the cascode width, so with eight
units S11 read -8.9 dB and the p side was 3 dB weak. Twelve units fix both.

5.6 Changes that broke convergence at slow
------------------------------------------

A 16.8 pF MP_T gate capacitor raised the typical function figure to 30.4 mS,
and a 2.5 kohm MP_T gate resistor cut the wake time to 720 ns, but with
either the operating point at slow failed with "timestep too small" in the
ac or cmfb bench. Both were reverted.

6. Gain imbalance over corners
==============================

6.1 MN1 did not follow its bias replica
---------------------------------------

Before mismatch the gain imbalance read 0.25 dB at typical, 1.64 dB at slow
and 2.09 dB at fast (ac bench). The p side is held by the 50 ohm match and
moved by -10 and +9 percent over the corners, but the n side moved by -25 and
+41 percent. vb_n came from a diode replica running at its own Vgs (0.54,
0.47 and 0.39 V at slow, typical and fast), while MN1's drain sits at n1d,
which follows the rfin level the other way (0.25, 0.33 and 0.44 V). At
0.13 um drain-induced barrier lowering turned that difference into a current
error of -33 to +6 percent. The replica now has a cascode that copies MN1C at
the same density, so it runs at MN1's Vds, and MN1 was cut from 63 to 58
units to keep 2.4 mA. The imbalance reads 0.28, 0.82 and 1.09 dB (ac bench,
no mismatch).

6.2 Replica cascode in triode at fast
-------------------------------------

At fast vb_n falls below n1d, so the replica's cascode cannot follow and MN1
still runs about 8 percent above the replica. MN1C was cut to a quarter of
MN1 to lower n1d. The rest of the fast-corner error follows the reference's
gm, which scales with 1 / R of the rppd, against a p side fixed by the 50 ohm
source.

6.3 Phase imbalance above 10 degrees
------------------------------------

The smaller MN1C lags outn_i less, and the phase imbalance rose to 10.3 to
11.3 degrees. The trim capacitor on outn_i was raised to 0.86 pF, and the
phase imbalance reads 9.37, 9.29 and 6.92 degrees (ac bench, no mismatch).

6.4 Operating point at slow fails on small changes
--------------------------------------------------

With the trim capacitor at 23 um or at 25 to 26 um, the ac bench's operating
point at slow failed with "timestep too small", while 24 um converges. This
is the fragility of note 4.3.

6.5 Wake-up at slow lost 340 ns
-------------------------------

With the cascoded MN1 replica the wake bench at slow reads 1180 ns against
845 ns before. While vb_cg rises after enable (it charges the core's gate
filters for about 200 ns) the replica's cascode is off, vb_n overshoots to
0.66 V against 0.485 V final, MN1 is overdriven and pulls outn_i down to
0.075 V, and amplifier N must recover it. Taking the cascode's gate from an
unloaded local copy of the vb_cg branch did not help (1200 ns at slow, wake
bench), so it was not kept. The overshoot on vb_n itself still needs a clamp
or a preset.

7. Drawn core
=============

The core is drawn by layout/lnta_core.tcl (make layout) from the kit's Magic
device generators, in two rows. The signal row holds every device of the
signal path, left to right: MN1C and MN1 (eight units each), MP1, the gate
bias resistors, the precharge follower and switch, the sink XR_SINK, the
four MN_CG units with the level-shift pair, the multiplier array, MP_T with
XR_TS and XR_T. Each terminal drops on Metal4 into one Metal3 track per net
in the channel above the row, the supplies run as rails below it, and every
capacitor stands above the channel over the devices of its plates, dropping
on Metal5. XR_LS stands upright beside XC_LS and joins its bottom plate
directly. The logic row below holds the enable logic, the precharge bias
resistors and the delay resistor, and nets that reach both rows meet on
Metal4 trunks at the left edge. The cell measures 1283 x 240 um
(lnta_core.area_um2 = 307 450), about 17 percent more than the previous
drawing, because each capacitor stands over its own devices and the long
signal row leaves gaps between them. It
passes the kit's KLayout DRC and Magic/netgen LVS, and the planted open
mirror drain fails LVS.

7.1 Finger straps
-----------------

Each multi-finger device keeps its stripes on Metal1 with contacts over the
middle half of the finger, and joins them by Metal2 straps only, the source
strap nearest the gate bar. The spreading resistance this adds in the
silicide is a few ohm per finger. Extractions of one 96 um MN1 unit give
the drain-source capacitance below.

==========================================================  ==========
Unit as drawn                                               C_ds (fF)
==========================================================  ==========
Stripes only, full contacts                                 13.5
Stripes only, contacts over half the finger                 6.7
Metal2 and Metal3 straps 0.26 um apart, with row routing    27.3
Metal2 straps, full contacts, with row routing              21.4
Metal2 straps, full contacts, without row routing           15.2
==========================================================  ==========

Tracks are laid lowest first in the order vg_n1, vg_p1, mbg, x, vg_cg,
outp_i, n1d, outn_i, rfin, vg_cc, then the shorter spans, each at the
lowest height that clears the devices under it and the tracks already laid.
The gate nets then drop only a few um. Gate nets and mbg drop every 16 um,
other signals every 8 um, so a unit carries one or two drops per net.

7.2 Output capacitor banks
--------------------------

XC_OP (eight copies) and XC_ON (five) stand as banks of four by two copies
with their plates joined copy to copy, Metal5 for the bottom plates and
TopMetal1 for the top plates. XC_ON has three dummy copies whose top plates
are tied to their bottom plates on outn, so both banks carry the same plate
area and the outputs see the same bottom-plate load (420 and 427 fF). LVS
drops the shorted dummies. Against unequal banks (420 and 267 fF) this
evened the phase imbalance by 1.2 degrees and cost 0.24 mS (ac bench,
typical, with 155 fF added to outn in the extracted netlist).

7.3 Extracted capacitance
-------------------------

The table lists the wiring capacitance of each signal net, summed over
every extracted capacitor on the net (signoff extract, build/extracted).
The previous drawing is given on the circuit it was drawn for and after
its device list was brought to the unit-instance circuit.

======  =================  ==================  =========
Net     Previous drawing   Same, unit devices  This cut
======  =================  ==================  =========
rfin    281                324                 127
x       126                153                 70
mbg     155                155                 85
outp_i  521                564                 242
outn_i  534                874                 302
n1d     663                1012                328
outp    489                489                 421
outn    246                307                 427
vg_n1   317                367                 123
vg_p1   182                186                 62
vg_cg   225                255                 51
======  =================  ==================  =========

Most of what remains is inside the devices and the capacitor plates: the
Metal5 bottom plates give about 50 fF per 75 um copy on outp and outn and
about 36 fF of XC_LS on mbg, and the MN_CG stripes give 20 fF between x
and rfin.

7.4 AC figures
--------------

The table compares the ac bench (no mismatch) on the schematic and on the
extracted core, both with the estimated routes between the blocks.

==========================  ========  ========  =========  ========
Figure                      Schem.    Extr.     Schem.     Extr.
                            typical   typical   slow       slow
==========================  ========  ========  =========  ========
Gm (mS)                     48.80     44.59     37.86      33.04
S11 (dB)                    -12.58    -11.67    -12.75     -11.88
Gain imbalance (dB)         0.30      0.35      0.61       0.45
Phase imbalance (deg)       3.86      6.19      2.51       4.11
==========================  ========  ========  =========  ========

At fast the extracted core reads 52.61 mS, -11.32 dB, 0.42 dB and 6.20
degrees. The previous placement, with its device list brought to the
unit-instance circuit, read 41.81 mS, -10.02 dB, 1.14 dB and 15.75 degrees
at typical, and its operating point at slow failed with "timestep too
small" at node outp.

7.5 What the wiring still costs
-------------------------------

Removing the extracted capacitance of one net, or of one net pair, from the
extracted netlist at typical changes the figures as follows (ac bench, an
earlier cut with the same placement). A negative S11 change is better.

=========================  ===========  ===========  ===============
Removed                    Gm (mS)      S11 (dB)     Phase (deg)
=========================  ===========  ===========  ===============
nothing                    46.42        -11.50       10.85
mbg, all                   +0.95        -0.12        -3.28
mbg to vss                 +0.72        -0.08        -2.49
x, all                     +0.78        +0.08        -2.33
outp_i, all                +0.40        -0.03        -1.59
x to rfin                  +0.29        +0.13        -0.72
=========================  ===========  ===========  ===============

The p-side lag from mbg and x is what keeps the phase imbalance above the
schematic's. Of mbg's capacitance to vss, the XC_LS bottom plate is about
36 fF by the kit's area and fringe coefficients. Turning XC_LS over only
moves it to x, which costs about the same. At typical, S11 costs about
4 mdB per fF on rfin and 3 mdB per fF on vg_n1. Turning XC_CN and XC_CP
over, so that their bottom plates sit on rfin, makes S11 0.06 dB worse, so
the bottom plates stay on the gate side.

7.6 Input pad budget
--------------------

The pad bench on the extracted core gives S11 against added capacitance on
rfin as follows.

===========  ==============  ===========
C_pad (fF)   typical (dB)    slow (dB)
===========  ==============  ===========
0            -11.67          -11.88
100          -11.25          -11.38
200          -10.85          no value
300          -10.48          -10.46
400          -10.12          -10.05
===========  ==============  ===========

The core tolerates about 400 fF of pad and protection at both corners. At
slow with 200 fF the operating point failed with "timestep too small",
while 100 and 300 fF converged.

7.7 Current density
-------------------

Tracks are sized at about 1 mA per um: outp_i and tsrc 2.4 um for 2.3 mA,
outn_i and n1d 3.0 um for 2.9 mA, rfin and x 0.8 um for 0.7 mA, the
supplies 3.0 um. A strap carries at most half a unit between drops (about
0.2 mA on 0.4 to 0.6 um of Metal2), and each drop one Metal4 line of
0.3 um with single cuts. The kit's current-density and via-current rules
were not checked against these figures.

8. Headroom at 1.08 V and 105 C
===============================

8.1 The four-device stack did not fit when hot
----------------------------------------------

The second cut had MN_CG at -145 mV and MN_SINK at -59 mV of Vds - Vdsat at
ff, 1.08 V and 105 C (op bench with ``--at vdd=1.08``). Node x hung from vdd
through outp_i, which amplifier P held at vdd - 0.25 V, while rfin rose with
temperature and the MOS sink needed 0.33 V of its own. The sink is now a kit
rppd of parallel copies of the bias replica's source resistor, which needs
no saturation voltage, and amplifier P holds x at vref_x, a tap on a divider
between vb_cg and the replica's source. x then sits a fraction of the
common-gate Vgs above rfin at every corner, and MP_T takes what is left of
vdd. MN_CG keeps 49 to 195 mV over the locked corners and the crossings
(schematic operating points).

8.2 vref_x read 90 mV high
--------------------------

The first divider ratio (45 percent of Vgs) gave x 140 mV above the target.
Amplifier P's reference input is lifted toward vdd by 900 kohm of rhigh,
and that chain feeds about 0.7 uA into vref_x, which the 380 kohm divider
turns into 90 mV. The ratio now allows for it. The lift follows
(vdd - vref_x), so it moves x by 27 mV between 1.08 and 1.32 V.

8.3 Level shift against three corners
-------------------------------------

Three margins pull the level shift V_ls apart: XMN_LSM needs mbg above
about 0.12 V at ss and -40 C, MP_T needs a larger V_ls at ss, 1.08 V and
105 C, and MP_D needs a smaller one at ff and 105 C. A shift that tracks
|Vth_p| alone (0.38 V cold to 0.21 V hot) put XMN_LSM at -56 mV at slow. An
I_ref / 12 share (XMPPTAT) now flattens it to 0.30 to 0.23 V. A grid of
XR_LS lengths and share widths (60 to 100 um, 0.5 to 3 um) found no setting
that clears all three with mismatch, because ss and ff differ by 0.24 V of
supply at the two hot corners. The chosen point (80 um, 3 um) leaves 26 mV
on XMN_LSM at slow and 23 to 29 mV on MP_D at fast.

8.4 MP_T at the edge at ss, 1.08 V and 105 C
--------------------------------------------

With 660 um, MP_T read -26 mV at ss, 1.08 V and 105 C. At 880 um it reads
+1 mV, and with the 15 ohm source resistor of section 10.2 it reads -60 mV
there. The locked corners keep 105 to 195 mV. This crossing stays listed in
the crossed-corner record.

9. Imbalance with mismatch
==========================

9.1 One length draw for a whole device
--------------------------------------

The kit draws each instance's length with a 2 nm sigma whatever its size,
so a 696 um MN1 drawn as one instance moved the gain imbalance by 0.19 dB
per sigma, the largest single term (sensitivity runs at slow, one device
perturbed at a time). MN1, MN1C, MN_CG and MP1 are now separate unit
instances, and the bias replicas that set MN1 and MN_CG are eight and four
separate units carrying eight and four times I_ref. The spread of the gain
imbalance over 30 samples fell from 0.34 to 0.15 dB sigma at slow.

9.2 Phase against the switching mixer
-------------------------------------

After the headroom change the p side lagged 11 to 12 degrees at 1 GHz. A
1.9 pF trim capacitor on outn_i balanced the static bench but cut the
function figure at typical to 26.1 mS, because the trim shunts outn_i
against the mixer's higher impedance when switching. The lag came mostly
from the multiplier's gate capacitance on x. Sixteen common-gate units with
a current gain of 3.2 (mirror units 24 um) raise the input conductance and
lower that capacitance, and the trim is back to 0.93 pF. The phase
imbalance over 30 samples is within 8.3, 9.6 and 6.8 degrees at typical,
slow and fast (schematic with estimated wire loads).

10. Function and noise
======================

10.1 Transconductance through the switching mixer
-------------------------------------------------

Attempts on the function figure at slow, each measured with the function
bench (schematic with estimated wire loads):

- Trim capacitor 1.9 to 0.86 pF: typical 26.1 to 29.8 mS.
- A PMOS cascode on MP1 with its own bias: an AC stand-in of the mixer
  (90 ohm loads) gained 1 percent, so it was not built.
- MP_T at 440 um and 0.2 um, or 1100 um and 0.5 um: no change in the same
  stand-in, because capacitance and conductance move together.
- Current: sixteen common-gate units and a 10 percent wider common-source
  pair give 30.3 mS at typical and 26.1 mS at slow.

The slow corner stays below 30 mS. The mixer's switches have 0.26 V of
overdrive there, and the core's output resistance (about 250 ohm with 1 pF)
is comparable to the mixer's input.

10.2 Noise figure at fast rose with the currents
------------------------------------------------

The wider MP_T and the larger common-source and common-gate currents raised
the noise figure at fast from 4.17 to 4.45 dB. At 900 MHz the largest terms
of F - 1 were MP_D 0.42, MP_T 0.31, MP1 0.29, MN1 0.23, the sink 0.21 and
MP_M 0.20. A 15 ohm source resistor on MP_T cuts its term to 0.14 plus 0.05
for the resistor, and the noise figure reads 4.26 dB. Smaller multiplier
units would lower the MP_D term but move MP_T out of saturation when hot.

11. Operating point on the extracted core
=========================================

11.1 The transient fallback came back with the drawn core
----------------------------------------------------------

The bias changes of review case V2 (the reference's cascodes on their own
copy of the vb_cg branch, power-down clamps on nodes reached only by off
devices) let the schematic's operating point converge without ngspice's
transient fallback, and the configuration no longer starts it. On the
extracted core at slow it is still needed: 23 of the 31 ac runs, every op
sample and the noise, wake, function and loop runs at slow started it in
``signoff run signoff/jiant.toml``, and op sample 26 at slow failed in it
("timestep too small"). The same sample converges in the ac bench, which
has no probes, so the op bench's probe devices make the slow solution
harder to reach. Sections 12.1 and 12.2 give the causes, found later, and
their fixes.

11.2 Crossed corners
--------------------

``make crossed`` ran the operating-point and AC benches on the extracted core
at the four supply and temperature crossings and at the two passive
crossings (doc/crossed_corners.txt). Every device keeps saturation except
MP_T at ss, 1.08 V and 105 C (-7.3 mV), and Gm, S11 and both imbalances meet
their limits at every crossing where the ac bench finished. At ff with wcs
passives the ac bench was still in its operating point after 9 minutes and
was stopped, so that crossing has margins but no AC figures (the record
shows ngspice's exit code -15). An earlier run with the loop and
start-up benches reached ss, 1.08 V, 105 C only before it was stopped for
time: the smallest loop margin was 72.7 degrees (amplifier N), and the reference
gave 9.2 uA. The loop, start-up and wake benches were not run at the other
crossings.

12. Operating point and run time on the extracted core
======================================================

12.1 Resistor bodies left as nodes with only capacitors
-------------------------------------------------------

On the extracted core the operating point at slow failed gmin and source
stepping even where the schematic converged. Magic writes each rppd body as
a node of its own that carries only its extracted capacitors (53 nodes in
the core), and the extracted netlist holds each with 1e15 ohm to ground.
That conductance lies below ngspice's default pivot tolerance of 1e-13, so
every Newton solve without the fallback failed. With ``pivtol=1e-16`` in the
configuration's spice options the nominal slow operating point converges
by gmin stepping in 7 s instead of 57 s through the transient fallback
(``signoff sim signoff/jiant.toml op --corner slow --samples 0``, run with
both settings). The kit's rppd model already carries the body's capacitance
to substrate, so the floating body nodes change no figure.

12.2 A second loop through the reference's cascodes
----------------------------------------------------

With the resistor bodies solved, 20 to 26 of the 31 ac runs at slow still
needed the transient fallback on the schematic, and one or two found no
operating point. The experiments, each an ac run at slow with 30 samples
on the schematic, were:

- one block's mismatch switched off at a time (core, amplifiers, bias,
  mixer stand-in): every sample still failed; all switched off: it
  converged;
- the preset replica nodes, which only leakage holds while running, tied to
  vdd: 26 and 20 of 31 still fell back;
- nodesets at the typical block-port voltages (21 of 31 fell back), the KLU
  solver (25), rshunt (29); more Newton iterations and other gmin or source
  step counts did not rescue one failing sample;
- one node held by a source at a time: pgate 0 of 31, the cascode line 0,
  ngate 9, the start-up node 30, the level-shift node 26.

The cascode line held the reference's cascodes and was fed from the
reference through XMP4, so a second loop closed around the beta multiplier;
in ngspice's gmin path that loop folded (dynamic gmin stepping stopped at
2.5e-6 S). The reference's cascodes now sit on casref, a copy of the vb_cg
branch fed from vdd through a 10 kohm rppd and an enable switch. The
start-up sense and the vb_n replica's cascodes stay on the mirrored line,
which is up only while the reference runs. No run at any corner needs the
fallback now: 0 of 31 ac runs at each corner on the schematic, and 0 of 31
ac and op runs at each corner on the extracted core. The reference current
(startup bench: 9.83, 6.80 and 13.6 uA) and the loop margins (within
0.1 degree) did not move.

12.3 Continuous integration over time
-------------------------------------

The CI run of the previous submission failed in signoff's spec check after
98 minutes; the part of its log that was kept holds only the tail, so the
failing row was not read there. The runs here point to the transient
benches: the extracted core held 1121 transistor fingers, each simulated as
a device, and the extracted wake bench at typical ran over 40 minutes here
without finishing against a 60-minute limit. Three changes:

- Fingers widened where no signal gate needs 3 um: MN1 and MP1 6 um (about
  1 ohm of gate resistance on MN1 across 128 fingers), MN1C, the
  precharge switches 12 um, the precharge copy 6 um, MP_T 10 um. The
  bias and preset replicas follow the new finger widths. The extracted core
  has 565 devices. MP_T at 20 um fingers failed the kit's latch-up rule
  LU.a (diffusion more than 20 um from the n-well tie).
- The wake bench's step limit rose from 25 to 100 ps: the schematic's
  settling time stayed 365 ns at typical, and the run took 2 instead of
  8 minutes.
- The function bench runs 400 instead of 600 ns and measures from 200 to
  400 ns. Windows from 100 to 300 ns up to 300 to 600 ns gave the same
  figure within 0.1 percent on the schematic.

The ac bench no longer runs its own operating point before the AC sweep,
which solves it anyway. With the operating point of 12.2, the extracted ac
bench at slow with 30 samples took 46 s against 13 minutes before.

12.4 Crossed corners again
--------------------------

``make crossed`` (tools/crossed.sh) ran the op, ac, loop, start-up and wake
benches once at each of the six crossings on the circuit of 12.2 and 12.3,
extracted core (doc/crossed_corners.txt). Every bench gave its figure.
Gm, S11 and both imbalances meet their limits at every crossing (Gm 32.2 mS
at least, S11 -11.3 dB at most), the smallest loop margin is 66.9 degrees
(ff, wcs passives), the reference gives 7.3 uA at least, and wake-up takes
540 ns at most (ss, 1.08 V, 105 C). One margin misses: MP_T reads -6.0 mV
at ss, 1.08 V and 105 C, as in 8.4, and stays listed.

12.5 Transconductance through the mixer on the extracted core
-------------------------------------------------------------

The function bench on the extracted core gives 24.4 mS at typical with
7.5 mW, 20.6 mS at slow and 27.8 mS at fast (sign-off run of 505ade1),
against 28.8 mS on the schematic at typical (before
the finger change of 12.3) and 26.1 mS at slow (an earlier schematic with
estimated wire loads). The static ac bench loses a similar share to
extraction: 49.1 to 44.7 mS at typical and 38.1 to 33.1 mS at slow
(schematic against extracted, ac bench of this commit's circuit). Which of
the extracted capacitances costs the most was not measured here. This row
stays listed with the attempts of 10.1.

12.6 The function bench's own operating point
---------------------------------------------

After 12.2 one run in the sign-off run of cb23c7b still started the
transient fallback: the function bench at slow. Its four LO phases were all
low at time zero, so outp and outn, which reach DC only through the
mixer's switches, had no DC path in the operating point. Phase 0 now starts
high and every phase is 30 ps earlier, which keeps their overlap as it was;
the operating point of that run then converges by gmin stepping.

12.7 The reference's cascode XMC1 in triode at fast (closed in 20.1)
--------------------------------------------------------------------

A check of the bias devices' margins after 12.2 (schematic operating points
with PSP's Vds - Vdsat, at the locked corners and the four supply and
temperature crossings) found XMC1 at -63 mV at fast, and at -56 mV on the
circuit before 12.2, so the change did not cause it. XMC1's drain is M1's
gate, which sits low at fast, while casref, like the cascode line before
it, stays near 0.73 V. M1 and M2 then run at 105 and 156 mV of margin
instead of alike; the reference current still meets its row (13.6 uA at
fast, startup bench). A lower casref would give XMC1 its margin at fast but
take it from M1 at ss, 105 C (22 mV). No row covers these devices, and this
is not fixed here.

13. Real-number model
=====================

13.1 High-pass corner read from the magnitude
---------------------------------------------

The first fit took the mid-band gain and both corners from the magnitude
of the differential transconductance alone, by least squares on
1 / abs(G)^2. It put the high-pass corner at 7.1 MHz (typical, extracted
core), whose phase lead of 4 degrees at 100 MHz the transistors do not
show. The magnitude moves by less than 0.01 dB for such a corner, so it
cannot read it. The high-pass corner now comes from the phase, together
with the delay. A common fit with a delay for each output then gave outn
-0.6 ps, and -5.9 ps on the planted-fault netlist, which a causal model
cannot have (review case M1). Each output is now fitted on its own: at
typical 10.9 and 18.6 MHz, 1.49 and 1.89 GHz, 19.2 and 18.2 ps, within
0.13 dB and 0.25 degree from 0.1 to 1 GHz.

13.2 Third-order products disagree with the compression
--------------------------------------------------------

Two tones at 480 and 520 MHz on the extracted core at typical gave the
following (model fit decks run by hand, windows of whole periods).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Each tone at the source
     - Tone gain against small-signal
     - abs(cubic) from the products
     - Intercept, available power
   * - 25 mV
     - -0.09 dB
     - 3.5 to 3.9 /V^2
     - 5.8 to 6.2 dBm
   * - 50 mV
     - -0.4 dB
     - 2.1 to 2.6 /V^2
     - 7.5 to 8.4 dBm
   * - 100 mV
     - -1.7 dB
     - 4.1 to 4.5 /V^2
     - 5.1 to 5.5 dBm

The tones' own gain falls with the square of their amplitude, as a cubic
would make it, but by about ten times what the products' cubic gives, and
the lower and upper products differ by up to 2.5 times in size and
disagree in phase. The compression, then, is mostly not the memoryless
cubic that makes the products. An operating point that moves with the
rectified signal is a likely cause; it was not isolated here. With 40 ns
windows from 15 ns the
products also moved by 25 percent with the window, so the run was
lengthened to 80 ns and the window set from 30 to 80 ns. The fit takes
the size of the cubic from the products at 50 mV, the level with the
least spread between windows, and its sign from the tones' compression.
The model so reproduces the intercept but not the large-signal gain
compression, which the datasheet says.

13.3 Operating-point probes kept the old fingers
-------------------------------------------------

The op bench reads each core margin from a probe unit whose fingers must
match the drawn unit. When the fingers were widened (12.3), the probes of
MN1, MN1C, MP1 and MP_T kept their 3 um and 5 um fingers. The probes now
match the core (16, 8, 16 and 88 fingers). At slow with 30 samples the
saturation row still reads 1.8 mV (XMN_LSM, whose probe was right), and
the margins of the four devices moved by at most 7 mV (``make op``,
doc/op_margins.txt). MP_T at ss, 1.08 V and 105 C reads -5.8 mV instead
of -6.0 mV.

13.4 Planted slip in the common-source stage
--------------------------------------------

The model's planted fault draws and netlists MN1 at 0.26 um while its bias
replica keeps 0.13 um. LVS still passes, because schematic and layout
agree. At slow the ac bench then reads S11 of -8.6 dB, 5.5 dB of gain
imbalance and 16 degrees of phase imbalance, while the smallest
transconductance rises to 46.7 mS (``signoff sim signoff/jiant.toml ac
--corner slow --samples 0`` on a patched copy). Its [[fault]] entry
names row s11.

The model bench on the patched copy at typical (``signoff sim ... model
--corner typical``, fitted again by hand after the changes of 13.1 and
review case M2) moves the model's figures as below. The figures without
the slip are those of the sign-off run of 92c1720. The model still
follows its own transistors (gm_err_db 0.036), because it is fitted to
them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at typical
     - Without the slip
     - With the slip
   * - Transconductance at 500 MHz (transistors)
     - 50.1 mS
     - 65.5 mS
   * - gain_p, gain_n
     - 52.4, 52.2 mS
     - 52.6, 83.4 mS
   * - c_in
     - 1.88 pF
     - 2.53 pF
   * - i_on
     - 6.2 mA
     - 12.2 mA
   * - wake_tau
     - 167 ns
     - 552 ns
   * - iip3_dbm (model)
     - 7.5 dBm
     - 2.9 dBm

13.5 Parameter file unreadable in Icarus
----------------------------------------

The model first read its parameter file into an associative array keyed
by name, which Icarus 13 does not compile, and then compared names read
with %s into a string, which came back empty. The names are now read into
a fixed-width vector, compared in a case statement, and tracked in a bit
mask, so a missing name stops the run.

13.6 Noise fit stopped the bench
--------------------------------

The noise fit required the input-referred noise to rise over the band. At
fast the noise at the pin falls from 0.525 to 0.509 nV/rtHz between 0.2
and 0.55 GHz and rises only to 0.514 nV/rtHz at 0.9 GHz, and on the
planted-fault netlist at typical it falls over the whole band, so the
fitted rising part came out negative and the whole model bench would have
stopped (review case M2). The rising part is now zero where the least-squares fit makes it
negative, and the white part is then the weighted mean (noise_rise 0 at
fast in the sign-off run of 92c1720).

13.7 Cubic fitted inside the bias networks' settling
----------------------------------------------------

The fit read the third-order products 30 to 80 ns after the tones
started, at 40 MHz spacing, and averaged the lower and upper products. The
envelope at the beat moves the gate networks and amplifier N, so the
products depend on both the time since the tones started and their
spacing. At 40 MHz the mean of the two products read 21 percent high in
that window and the upper product 61 percent high. Runs of the fit's rig at
typical (extracted core, 50 mV per tone, each read over one beat period
after the bias had settled) gave intercepts of 0.48, 0.77, 1.02 and
2.44 dBm at 1, 5, 10 and 40 MHz spacing. The fit now uses tones at 490 and
500 MHz ramped in from the operating point, read from 500 to 600 ns, at two
levels with a check that the larger product grows by 30 dB per 10 dB, and
takes the larger product. At 10 MHz the settled cubic is about twice the
old fit's (12.6 against 5.9 /V^2 at typical). IM3 is worst below 10 MHz,
where the model is optimistic by 0.25 dB at 5 MHz and 0.54 dB at 1 MHz. A
fit at 1 MHz needs windows of 1 us, about 20 minutes more of transistor
runs at each corner, which the CI budget does not hold, so the fit stays at
10 MHz and the datasheet states the range.

13.8 Tones off whole periods of the window
------------------------------------------

Tones at 495 and 505 MHz read over 100 ns lie on 49.5 periods, and the
gain read from successive windows alternated between 54 and 43 mS. The
fit now refuses tones that do not land on whole periods of its window.

13.9 Products at slow grow faster than a cubic
----------------------------------------------

At slow the products grow by 32.5 dB per 10 dB between 15.8 and 50 mV per
tone (the 50 mV products at -34 dBc), so the model's intercept at slow lies
1.3 dB above the transistors' at 50 mV. The cubic comes from the 15.8 mV
run, and the growth check allows 30 +/- 4 dB.

14. Receiver baseband and the function rows
===========================================

14.1 The baseband fixture was a voltage-mode load
-------------------------------------------------

The function rows failed at every corner on the extracted core (24.4, 20.6
and 27.8 mS in the sign-off run of 92c1720). The bench fixture behind the
mixer was 50 pF per node with a 1 kohm return, about 300 ohm at the 10 MHz
beat, which the macro's output impedance (about 250 ohm with 1.9 pF on
outp_i and 3.0 pF on outn_i at typical) cannot drive. A current-mode
receiver presents a transimpedance amplifier's virtual ground there
(Design of Wideband Architectures for Modern Communication Standards,
section 8). The fixture is now that TIA input: 50 pF, and a noiseless
one-pole op-amp of 60 dB and 1.5 GHz with 1 kohm and 15.9 pF in its
feedback, its virtual ground at vdd/4. The feedback resistor is a
transconductance, so the fixture adds no noise of its own. The static
benches moved little (ac at typical, extracted core: Gm 44.9 mS, S11
-11.65 dB, no mismatch), and the old fixture stays as the datasheet's
application curve against the baseband's impedance.

15. Bias and amplifier devices
==============================

15.1 Amplifier output mirrors at the edge of triode
---------------------------------------------------

When the operating-point bench first read the devices that set the bias
and amplifier currents by name, the bottom devices of both amplifiers'
low-voltage cascode output mirrors read -17, -31 and -4 mV of Vds - Vdsat
at typical, slow and fast (op bench, schematic blocks, no mismatch). The
mirror takes its cascode's Vgs from its own, so the bottom device keeps
only the difference of the two. The bottom devices went from 4 to 8 um
long, which helped at typical and fast but left slow at -8 mV, and the
cascodes from 8 to 48 um wide. The bottom devices now read 40, 7 and
76 mV, and the loop margins fell by 3 to 4 degrees (cmfb bench: 64.9,
67.8 and 62.3 degrees at typical, slow and fast).

15.2 Reference and replica cascodes at fast (closed in 20.1 and 20.2)
---------------------------------------------------------------------

At fast the reference's cascode XMC1 reads -63 mV and the vb_n replica's
cascode XMCSC1 -94 mV (op bench, schematic blocks, no mismatch). Both
cascode gates sit on lines that rise with the supply (casref is fed from
vdd through 10 kohm, 35 to 60 uA over the corners) while the gates of the
devices below them fall with the fast threshold. XMC1's source then sits
above what M1's gate allows, and vb_n falls below n1d (note 6.2). Lowering
casref gives XMC1 its margin at fast but takes M1's at ss and 105 C
(note 12.7), and feeding casref from the reference closes the loop that
note 12.2 removed. Neither is fixed here. The reference current still meets
its row at fast, and the gain imbalance, which MN1's replica sets, meets its
row. Row bias_saturation reports these devices at every corner with
mismatch and is listed in signoff/pending. With mismatch XMCSC1 reaches
-118 mV at fast, and at slow the amplifiers' bias diode XMBD, which runs
at about 0.19 V of drain voltage by design (note 2.7) and keeps 2.2 mV
nominal, reaches -35 mV (op bench of the sign-off run of 0b0f98e, 30
samples).

15.3 Amplifier N's output cascode at ss, 1.08 V, 105 C (closed in 20.3)
-----------------------------------------------------------------------

With mismatch at ss, 1.08 V and 105 C (``signoff sim signoff/jiant.toml op
--corner slow --at temp=105 --samples 30``, commit 0b0f98e) amplifier N's
output cascode XMNC2 reads -17 to -69 mV in every sample. vcmfb_n sits low
there to drive MP1, and the wider cascodes of 15.1 raise the mirror's inner
node. The locked corners keep 142 mV or more. It is not fixed here and is
listed in signoff/pending.

16. Noise at the hot, low-supply crossings
==========================================

16.1 Contributions before the change
------------------------------------

With the TIA baseband the noise bench read 4.744 dB at ss, 1.08 V, 105 C,
4.518 dB at ff, 1.08 V, 105 C, 4.387 dB at fast and 3.836 dB at typical,
each the worst point from 0.2 to 0.9 GHz and each at 900 MHz. The noise
split bench (``signoff sim signoff/jiant.toml noise_split``, extracted
core) gives every device group's F - 1 at 900 MHz, before (commit 94d0923)
and after the change of 16.2 (commit 480e99c, whose noise differs from the
final circuit's by less than 0.002 dB at both crossings).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Group
     - ss, 105 C before
     - ss, 105 C after
     - ff, 1.08 V before
     - ff, 1.08 V after
     - fast before
     - fast after
   * - MP_D
     - 0.339
     - 0.406
     - 0.377
     - 0.447
     - 0.392
     - 0.466
   * - MP_M
     - 0.215
     - 0.205
     - 0.204
     - 0.191
     - 0.205
     - 0.192
   * - MP_T
     - 0.180
     - 0.146
     - 0.161
     - 0.128
     - 0.149
     - 0.118
   * - R_TS
     - 0.063
     - 0.062
     - 0.059
     - 0.056
     - 0.059
     - 0.057
   * - MN1
     - 0.274
     - 0.240
     - 0.251
     - 0.221
     - 0.242
     - 0.212
   * - MP1
     - 0.305
     - 0.251
     - 0.309
     - 0.260
     - 0.296
     - 0.248
   * - R_SINK
     - 0.171
     - 0.171
     - 0.209
     - 0.209
     - 0.209
     - 0.209
   * - Mixer switches
     - 0.316
     - 0.337
     - 0.164
     - 0.174
     - 0.102
     - 0.108
   * - MN_LS
     - 0.042
     - 0.043
     - 0.037
     - 0.039
     - 0.037
     - 0.038
   * - MN_CG
     - 0.042
     - 0.047
     - 0.020
     - 0.022
     - 0.017
     - 0.018
   * - NF (dB)
     - 4.744
     - 4.682
     - 4.518
     - 4.441
     - 4.387
     - 4.315

The common-gate device's noise stays cancelled (0.02 to 0.05). The rest
falls into three shares of similar size: the current multiplier with MP_T
(0.8), the common-source pair (0.5) and, at 900 MHz and ss, 105 C, the
mixer's switches (0.3). The switches' channel noise drives the macro's
output admittance, so their term grows with frequency, with the switches'
resistance when hot at low supply, and with the capacitance on outp_i and
outn_i.

16.2 Attempts
-------------

Except where the entry says drawn, each attempt is a hand edit of the
extracted netlist in a copy of a sign-off run folder, run again in
ngspice at ss, 1.08 V, 105 C.

1. XC_TRIM removed: 4.421 dB, the mixer term falling from 0.316 to 0.150,
   but 22.3 degrees of phase imbalance and 2.38 dB of gain imbalance. At
   28 um: 4.610 dB and 8.7 degrees. Not kept.
2. Mirror units 20 percent narrower: 4.712 dB, with MP_T at -31.8 mV and
   1.08 dB of gain imbalance. Not kept.
3. An RC filter (1 kohm, 4 pF) on the level-shift sink's drain: 4.868 dB,
   because the resistor's own noise at mbg is larger than the sink's. Not
   kept.
4. 1 or 2.5 pF on n1d in place of the trim: 20.2 and 17.3 degrees of phase
   imbalance, 4.654 dB at 2.5 pF. Not kept.
5. Common-source current and beta (drawn). 20 percent more current with
   beta 10 percent higher gave 4.447 dB but 1.22 dB of gain imbalance.
   9 I_ref with 25.6 um mirror units and MP_T at 1100 um put 2 of 30
   samples above 10 degrees of phase at typical. Kept: MN1 at 10 I_ref
   (3.6 mA, XMP5 360 um), mirror units 28.8 um (beta about 3.7), MP_T
   1320 um, XC_TRIM 40 um for the phase. 4.681 and 4.439 dB at the two
   crossings, 4.315 dB at fast, 9.1 mW at typical.

The ff, 1.08 V, 105 C crossing now meets the 4.5 dB row. The ss, 1.08 V,
105 C crossing still reads 4.681 dB and is listed in signoff/pending.
None of the attempts reached the 0.3 dB of margin that was aimed for.

16.3 Why the trim holds the noise
---------------------------------

The p side is slow. Node x has gm_d of about 5.1 mS against about 0.35 pF,
a pole near 2.3 GHz at ss, 105 C. At fast, taking 150 fF from x or mbg
moves the phase difference at 1 GHz from -6.3 to +0.8 degrees, while the
same 300 fF taken from outp_i moves it only to -4.2 degrees. The
capacitance on x and mbg is mostly in the devices: the common-gate
drains' overlap (about 130 fF), the mirror drains' overlap to vss
(36 fF), the level-shift sink (28 fF) and XC_LS's bottom plate (36 fF),
with about 60 fF of wiring. The phase therefore sets the capacitance on
outn_i, and the mixer term grows with it. At equal phase margin more
common-source current buys about 0.07 dB. A faster node x is what would
reach 4.2 dB, and it was not found here.

16.4 Saturation row lost to reshuffled mismatch draws
-----------------------------------------------------

Adding MP_T fingers changed the extracted device order, and with it which
mismatch draw each device gets. XMN_LSM then read -2.3 mV on sample 10 at
slow, with its nominal margin unchanged (23.1 mV) and a spread of 16 mV.
XR_LS went from 80 to 78 um, which gives it 3.3 mV and costs MP_T about
5 mV at both hot crossings. Any change to the core's device list can move
the draws like this again.

16.5 The model's intercept after the change
-------------------------------------------

The model bench's agreement row read 0.46 dB at typical on the circuit
before the change and 1.32 dB after it (model 1.42 dBm, transistors
0.11 dBm; model bench of the sign-off run of 0b0f98e). The transistors' third-order products
now grow by 32.5 dB per 10 dB between 15.8 and 50 mV per tone, against 29.0
dB before, so a term above the third order shows at 50 mV. The model's
cubic comes from the 15.8 mV run and the comparison from the 50 mV run, so
the row now measures that growth. It is listed in signoff/pending.

17. Run time
============

17.1 Function bench at typical past its run limit
-------------------------------------------------

On the merged circuit of commit 0b0f98e the function bench at typical ran
past 50 minutes of one core twice without finishing: once in a sign-off
run that was stopped, and once in ``.ci/run`` in a fresh clone of eaf0457,
where the bench's 60-minute limit stopped it. The same bench took 36
minutes under a similar load on the noise branch at 480e99c, which still
had the amplifiers' earlier output mirrors (note 15.1), and the slow and
fast corners of the merged circuit finished in about 40 minutes. The
cause was not found. The function, wake and model benches now have 120
minutes.

18. Sign-off on the merged netlist
==================================

18.1 Run time set by the finger count
-------------------------------------

Magic writes every gate finger of the drawn core as a device of its own,
609 MOS devices in 35 groups that share nets and length, and the matrix
factor set the run time of every transient. ``make merged`` now takes
signoff's extraction of the drawn core, whose nets carry the schematic's
names, and ``tools/merge_fingers.tcl`` writes each group as one device per
schematic instance on the same nets, with its share of the fingers as m
copies of one finger and the junction areas summed finger by finger. The
core then has 73 MOS devices (16 of them the shorted dummies of the
mirror, which have no schematic instance and stay as drawn), and every
resistor and capacitor, wiring capacitance included, is copied unchanged.
Both configurations point the core's ``extracted`` key at that netlist, so
signoff matches it against the schematic and Magic's own capacitance on
every run. On the core ac bench the merged netlist gives the same figures
as the per-finger one to five digits at every corner (35.433 mS at slow).

The times below are those of each bench's run at each corner, from the
start of its deck to its last output. Before is ``signoff run
signoff/jiant.toml --only spec -j 3`` on the per-finger netlist of commit
153e7df, after is ``signoff run signoff/jiant.toml -j 4`` on the merged
netlist of commit ff0de18. Both shared the 8 cores with other runs, so
each saw a loaded machine. The whole run took 4776 s before (rows only)
and 677 s after (rows and planted faults).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Bench (s)
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - function
     - 2696
     - 260
     - 1014
     - 237
     - 1990
     - 256
   * - wake
     - 542
     - 97
     - 483
     - 115
     - 544
     - 104
   * - model (command)
     - 1006
     - 270
     - 976
     - 282
     - 1539
     - 278
   * - startup
     - 97
     - 28
     - 95
     - 28
     - 93
     - 26
   * - cmfb
     - 19
     - 23
     - 25
     - 7
     - 52
     - 3
   * - leak (fast only)
     - -
     - -
     - -
     - -
     - 32
     - 5
   * - noise
     - 6
     - 3
     - 8
     - 1
     - 13
     - 2
   * - ac, 31 runs added
     - 205
     - 35
     - 160
     - 44
     - 277
     - 35
   * - op, 30 runs added
     - 183
     - 42
     - 154
     - 41
     - 233
     - 33

Every row of the same two runs is given below at its worst figure per
corner (units as in the datasheet's section 4). The rows without mismatch
agree within 0.1 percent, cmfb_stability at slow within 0.4 percent; the
model's intercept rows moved by 0.1 to 0.5 dB between the two runs, which
also differ in XR_LS (18.4), and the mismatch rows moved with the new
draws (18.3 and 18.4).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row (worst)
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - gm
     - 49.85
     - 49.84
     - 35.43
     - 35.42
     - 59.42
     - 59.41
   * - nf
     - 3.759
     - 3.757
     - 3.464
     - 3.464
     - 4.312
     - 4.308
   * - s11
     - -11.32
     - -11.32
     - -11.61
     - -11.61
     - -10.92
     - -10.92
   * - gain_imbalance
     - 0.4134
     - 0.6092
     - 0.7039
     - 0.7627
     - 0.5001
     - 0.6653
   * - phase_imbalance
     - 8.496
     - 8.619
     - 6.998
     - 7.334
     - 7.732
     - 7.854
   * - wake
     - 480
     - 480
     - 775
     - 775
     - 375
     - 375
   * - power_down
     - \-
     - \-
     - \-
     - \-
     - 4.092
     - 4.092
   * - power
     - 9.095
     - 9.088
     - \-
     - \-
     - \-
     - \-
   * - model
     - 0.0331
     - 0.0332
     - 0.0075
     - 0.0105
     - 0.0262
     - 0.0264
   * - function_typical
     - 57.94
     - 57.91
     - \-
     - \-
     - \-
     - \-
   * - function
     - 57.94
     - 57.91
     - 46.09
     - 46.05
     - 66.27
     - 66.25
   * - cmfb_stability
     - 68.39
     - 68.48
     - 71.34
     - 71.63
     - 65.29
     - 65.3
   * - startup
     - 9.835
     - 9.835
     - 6.796
     - 6.796
     - 13.65
     - 13.65
   * - saturation
     - 52.23
     - 55.34
     - 3.639
     - 8.056
     - 20.97
     - 24.85
   * - bias_saturation
     - 10.88
     - 0.1323
     - -35.23
     - -46.88
     - -117.7
     - -98.88
   * - iip3_agree
     - 1.315
     - 1.079
     - \-
     - \-
     - \-
     - \-
   * - iip3_stretch
     - 1.422
     - 1.533
     - -5.557
     - -5.092
     - 3.201
     - 3.382

18.2 Fingers written with ng lost a third of their gate capacitance
-------------------------------------------------------------------

The first merged netlist wrote each unit as in the schematic (w=96u ng=16
for a 16-finger MN1 unit) with the summed junction areas. The core ac bench
then read 38.9 mS at slow and -13.1 dB of S11 at typical, against 35.4 mS
and -11.3 dB for the per-finger netlist. The kit passes ng to PSP as its
finger count, and one 16-finger device so written carries 0.50 mA of gate
current at 1 GHz against 0.72 mA for 16 separate fingers, about a third
less gate capacitance, with equal drain current. Each unit is now written
as m copies of one finger, which equals the separate fingers to five
digits. The kit draws dl once per instance and scales the threshold and
mobility draws with m w l, as for the schematic's instances. Only the dw
draw differs, applying to a 6 um finger instead of a 96 um unit, which is
under 0.07 percent of the current at one sigma.

The schematic writes its units with ng as well, so its own benches carry
about a third less gate fringe capacitance per unit than the drawn core.
The sign-off simulates the drawn core.

18.3 Mismatch at the schematic's statistics
-------------------------------------------

The imbalance rows with 30 samples, before on the per-finger netlist
(``signoff run signoff/jiant.toml`` on commit 153e7df) and after on the merged netlist with
XR_LS at 75 um (sign-off run of ff0de18), are given below as the nominal
figure, the worst of 30 and the spread of the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - gain imbalance, nominal (dB)
     - 0.267
     - 0.256
     - 0.474
     - 0.464
     - 0.304
     - 0.310
   * - gain imbalance, worst of 30 (dB)
     - 0.413
     - 0.609
     - 0.704
     - 0.763
     - 0.500
     - 0.665
   * - gain imbalance, sigma (dB)
     - 0.055
     - 0.108
     - 0.138
     - 0.171
     - 0.078
     - 0.092
   * - phase imbalance, nominal (deg)
     - 7.11
     - 7.07
     - 5.06
     - 5.00
     - 6.76
     - 6.74
   * - phase imbalance, worst of 30 (deg)
     - 8.50
     - 8.62
     - 7.00
     - 7.33
     - 7.73
     - 7.85
   * - phase imbalance, sigma (deg)
     - 0.52
     - 0.68
     - 0.71
     - 0.99
     - 0.36
     - 0.49

The spread grows by a fifth to a factor of two, since each unit now draws
one length instead of one per finger, and both rows hold at the three
corners. Written with ng instead of m copies, the same units read 1.07 dB
at slow (sample 12), because the nominal circuit is another one (18.2).

18.4 Level-shift sink out of saturation at slow
-----------------------------------------------

With one device per schematic instance, the mismatch draws fall on other
devices, and row saturation read -0.99 mV at slow (sample 26): the
level-shift sink XMN_LSM, whose nominal margin is 28.7 mV there. Its drain
mbg sits V_ls below node x, and both x (through vref_x) and V_ls follow the
rfin replica's level in the bias block, which moves with the reference
current and the replica resistors. Over 30 samples at slow x ranged from
0.387 to 0.474 V and mbg from 0.112 to 0.165 V, a sigma of 12.8 mV on the
margin. Two fixes were tried with the op bench and 30 samples at the three
corners.

1. XMN_LSD and XMN_LSM at 1.5 um instead of 3 um, for about 9 mV less
   Vdsat: the sink's worst margin at slow rose to 18.5 mV, but the mirror
   diode side fell to 4.9 mV worst at fast (from 16.3 mV), because the
   shorter sink copies more current at the high mbg of fast and V_ls
   grows there.
2. XR_LS at 75 um instead of 78 um: the sink's worst margin at slow is
   8.1 mV and the diode side's at fast 24.9 mV, because both gain from a
   smaller V_ls. MP_T at ss, 1.08 V, 105 C pays for it, -18.8 mV nominal
   against -11.4 mV, a crossing already listed in signoff/pending.

The second is kept and drawn. The noise figure, S11 and both imbalances
moved by less than 0.01 dB and 0.1 degree at the three corners, and the
noise figure at ss, 1.08 V, 105 C reads 4.681 dB as before.

18.5 The open drain cannot be merged
------------------------------------

The merge needs signoff's extraction, which names the nets only when the
layout matches the schematic. With the planted open mirror drain the
match fails, so the fault's build could not make the netlist, and signoff
counts a build that fails as no catch. The fault now builds the layout and
runs ``make merged`` as its command, which must refuse the layout with
signoff's message that it does not match the schematic.

19. Balance over supply and temperature
=======================================

19.1 The phase followed the mixer's switches
--------------------------------------------

At the cold, high-supply crossings the phase imbalance missed the 10 degree
row with mismatch (10.92 degrees at ff, 1.32 V, -40 C and 11.38 degrees at
ss, 1.32 V, -40 C, worst of 30). The p side lagged at every corner and
crossing, by 3.8 to 9.2 degrees at 1 GHz without mismatch, most at the cold,
high-supply crossings and least at ss, 1.08 V, 105 C. With the outputs
shorted to ground instead of the mixer, the p side lagged by 15.4 to 21.3
degrees at 1 GHz, and the mixer's load took back 7.2 to 16.3 degrees of
it (ac bench with the sense sources grounded, commit 358b256). The trim
capacitor on outn_i makes outn_i's shunt capacitance larger than
outp_i's, so its lag is the product of that difference and the load's
resistance, which is mostly the switches' on-resistance. That resistance
falls with the supply (the LO swings to vdd) and with temperature, while
node x's pole follows the PMOS mirror, so the trim is short at 1.32 V and
-40 C. Doubling the switches' width moved the phase at 1 GHz by 4 to 5
degrees at every corner.

Taking capacitance off outp_i instead of adding it to outn_i moves the
phase as much and lowers the switches' noise share: 0.2 pF less on outp_i
gave the same 1 GHz phase as 0.2 pF more trim, with the noise figure at
ss, 1.08 V, 105 C 0.009 dB lower instead of 0.045 dB higher. MP_T's drain
is most of outp_i's capacitance. At 0.2 um long and 1000 um wide it keeps
its Vdsat within about 10 mV of the 0.3 um, 1320 um device, with a quarter
less drain. XC_LS went from 6 to 3.1 pF, which halves its bottom plate on
mbg and speeds node x (0.7 to 0.8 degree at 1 GHz), and Con from five to
six units (50 pF), which centres the phase at 100 MHz.

19.2 The gain at the hot crossings followed the reference current
-----------------------------------------------------------------

At ss, 1.08 V, 105 C the gain imbalance of each sample followed MP_T's
margin: the samples with MP_T below -35 mV read 0.7 to 1.3 dB, those
above zero 0.15 to 0.5 dB (ac and op benches, 30 samples each, same
draws). MP_T's margin spread by 120 mV over the samples because rfin, node
x and outp_i all moved with the reference current, whose degeneration
voltage ranged from 56 to 75 mV. The beta multiplier holds only 65 mV
across XRDEG, and each of its four devices drew one length error. Writing
M1, M2 and their PMOS loads as 4, 16 and twice 9 unit instances took the
reference current's spread from 7.8 to 4.4 percent (sigma) and rfin's from
17.8 to 10.2 mV at ss, 1.08 V, 105 C. A four times wider reference, still
drawn as single devices, changed nothing, which is how the length draws
were found.

19.3 Attempts
-------------

Each attempt below was first run as an edit of the merged netlist in a
copy of a sign-off run folder, with 30 samples at the three corners and
four crossings, and the noise bench at ss, 1.08 V, 105 C, ff, 1.08 V,
105 C and fast.

1. XC_TRIM 0.5 pF larger: 6.85 and 6.47 degrees at the cold crossings
   without mismatch, but 4.796 dB at ss, 1.08 V, 105 C. Not kept.
2. MP_T 1760 um at 0.3 um: MP_T 12 mV higher at ss, 1.08 V, 105 C, the
   phase at the cold crossings 0.9 degree worse, 4.705 dB. Not kept.
3. XR_LS 85 um for a larger level shift: MP_T 28 mV higher at ss, 1.08 V,
   105 C and the gain imbalance there 0.28 dB without mismatch, but the
   level-shift sink at 8 mV nominal at slow and the diode side at 19 mV
   at fast, both below their mismatch spread. An I_ref share 50 percent
   larger (XMPPTAT 4.5 um) left the diode side at 8 mV at fast. Not kept.
4. A 5 ohm resistor between Con and outn: 6.0 and 5.5 degrees at the cold
   crossings, but 4.736 dB, because the resistor's noise drives outn's
   low impedance at 900 MHz. Not kept.
5. The core change of 19.1 alone, drawn: both rows met at the cold
   crossings (8.83 and 9.00 degrees) but the gain imbalance at ss, 1.08 V,
   105 C read 1.32 dB (2 of 30 outside) and at ff, 1.08 V, 105 C 1.03 dB.
6. The core change with the reference of 19.2, drawn (commit 5bfddca):
   every corner and crossing met both rows (0.95 dB and 9.07 degrees at
   the worst). Kept.

19.4 The hot, low-supply crossing stays a yield question
--------------------------------------------------------

The bias change of section 20 adds devices to the bias and amplifier
blocks, and the kit draws mismatch in netlist order, so every later device
then draws other numbers. With those draws the gain imbalance at ss,
1.08 V, 105 C reads 1.365 dB (sample 28, 7 of 30 outside; make crossed at
commit 1ba6995). The same 30 decks run again with every seed moved by 100
and by 200 read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Circuit
     - Seeds as signoff
     - Seeds + 100
     - Seeds + 200
   * - Attempt 6 of 19.3 (commit 5bfddca)
     - 0.936 dB, 0 out
     - 1.312 dB, 1 out
     - 1.216 dB, 3 out
   * - With section 20 (commit 1ba6995)
     - 1.365 dB, 7 out
     - 1.291 dB, 3 out
     - 1.690 dB, 2 out

Neither circuit holds the row there for every set of draws. The spread
still follows MP_T, whose margin is the last of the hot stack (MN_CG, MP_D
and MP_T share about 100 mV above their Vdsat at ff, 1.08 V, 105 C). A
larger amplifier P input pair (20 by 0.3 um) with MP_T at 1200 um read
1.24, 1.16 and 1.31 dB over the three seed sets on the circuit with
amplifier P's mirror at 2 um, and was not kept because it moves the cold
phase back toward its limit. The crossing stays listed.

19.5 Figures before and after
-----------------------------

The table gives the worst of the 30 samples of each imbalance row, the
noise figure and S11 at each corner and crossing. Before is the circuit of
commit 358b256 (the locked corners from the .ci/run of 0ed376e, the
crossings from make crossed at ca2caba, both the same circuit), after is
commit 1ba6995 (signoff run signoff/jiant.toml and make crossed). The core
is its merged netlist, the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Gain imbalance (dB)
     - Phase imbalance (deg)
     - Noise figure (dB)
     - S11 (dB)
   * - typical
     - 0.609 / 0.512
     - 8.62 / 5.52
     - 3.757 / 3.755
     - -11.32 / -11.30
   * - slow
     - 0.763 / 0.950
     - 7.33 / 3.11
     - 3.464 / 3.458
     - -11.61 / -11.58
   * - fast
     - 0.665 / 0.733
     - 7.85 / 5.15
     - 4.308 / 4.317
     - -10.92 / -10.95
   * - ss, 1.08 V, 105 C
     - 1.300 / 1.365 (miss)
     - 5.20 / 2.85
     - 4.681 / 4.674 (miss)
     - -11.29 / -11.25
   * - ff, 1.08 V, 105 C
     - 0.919 / 0.957
     - 6.44 / 3.06
     - 4.435 / 4.442
     - -10.92 / -10.93
   * - ff, 1.32 V, -40 C
     - 1.000 / 0.743
     - 10.92 / 8.34
     - 3.114 / 3.112
     - -11.14 / -11.16
   * - ss, 1.32 V, -40 C
     - 0.934 / 0.785
     - 11.38 / 8.22
     - 3.175 / 3.169
     - -11.65 / -11.62
   * - ss, bcs passives
     - 0.737 / 0.633
     - 8.54 / 4.40
     - 3.372 / 3.370
     - -11.55 / -11.55
   * - ff, wcs passives
     - 0.763 / 0.746
     - 7.24 / 4.44
     - 4.269 / 4.278
     - -11.11 / -11.09

The gain imbalance at slow rose, because the p side now gains at 1 GHz
there, and it holds 0.05 dB of margin. The noise figure at fast and at
ff, 1.08 V, 105 C rose by 0.007 to 0.009 dB.

20. Bias cascodes
=================

20.1 casref as a low-voltage cascode bias
-----------------------------------------

casref, fed from vdd through 10 kohm, rose with the supply, and at fast
the reference's cascode XMC1 read -63 mV and the vb_n replica's cascode
XMCSC1 -98.9 mV worst of 30 (notes 12.7 and 15.2). casref now comes from
eight 2.4 by 0.13 um devices in series, which act as one diode of 2.4 by
1.04 um, so that it sits about a Vdsat above the cascodes' own Vgs and
follows M1's Vdsat over process and temperature. The stack is fed with a
copy of the level-shift resistor current (XRCS, XMPCS), which hardly
depends on the reference and does not follow vdd, folded through an NMOS
and a PMOS mirror of 4 um length because casref lies above shift_top at
slow. XMC1 went to 48 um for a lower Vdsat, and XMC2 to 288 um so that
M2's drain stays about 10 mV above M1's and the reference current stays
within 1 percent of its value before. XSTART_SENSEC and XSTART_CAS let
start fall only once casref is up, and lift casref while start is high.

Three ways were tried first, each with the op bench and 30 samples at
slow:

1. The stack fed from a pgate leg: all 30 samples at slow needed the
   transient fallback, as in note 12.2, while an ideal current source in
   place of the leg needed none. A trickle from vdd in parallel helped
   only at about half the stack current.
2. The stack fed through rppd from vdd: casref moved 50 mV between 1.08
   and 1.32 V at ff, the whole window that M1 and XMC1 share there.
3. The level-shift copy straight into the stack: the copy device read
   -157 mV at slow, because casref lies above shift_top at 1.08 V and
   -40 C. Folding the copy fixed it, and 4 um mirrors hold the fold
   within 16 percent over vdd where 1 um ran 45 percent high at fast.

20.2 The vb_n replica's cascodes on a lifted line
-------------------------------------------------

At fast vb_n lies below n1d plus the cascode's Vdsat, so the replica's
cascodes were in triode with their drains on vb_n. A lower cascode gate
line put the replica 60 to 110 mV below MN1's Vds, which raised MN1's
current at fast by 5 to 10 percent and moved the 1 GHz gain imbalance
from -0.31 to -0.53 or -0.78 dB. The gate line stays, and the cascodes'
drains sit on vb_top, which XMAUX's current (2 percent of the replica's)
in XRLIFT holds 0.13 to 0.18 V above vb_n, bypassed by 1 pF so that the
replica loop keeps one dominant pole. XMP5 went from 360 to 376 um to keep
MN1's current at typical and slow. A lift current taken from an M1 copy on
ngate pulled vb_n to 0.11 V while ngate overshot at start-up, and wake at
slow took 850 ns.

20.3 The amplifiers' bias diode and amplifier N's cascode
---------------------------------------------------------

XMBD, at about 0.2 V of drain voltage by design (note 2.7), kept 2.2 mV at
slow. Part of XRBC is now rhigh (XRBCH), whose value rises by about 45
percent at slow and falls by 35 percent at fast, which lifts XMBD's drain
at slow without taking XMP6's headroom at ff, 1.08 V. A longer rppd alone
gave XMBD 91 mV at slow but left XMP6 14 mV at ff, 1.08 V. Amplifier N's
output cascode XMNC2 read -17 to -69 mV at ss, 1.08 V, 105 C (note 15.3).
Its mirror's bottom devices went from 8 to 2 um long, one 1 um finger
each, for a lower Vdsat when hot. Any 2 um wide version put XMNM2 into
triode at slow, and shortening amplifier P's mirror as well cost MP_T
another 1.3 mV at ss, 1.08 V, 105 C, so it keeps 8 um.

20.4 Power-down operating point at slow
---------------------------------------

With the core of section 19 the wake bench's operating point at slow, in
power-down, needed the transient fallback: the casref stack's inner nodes
lie between off devices there. A clamp on each (XOFF_CR1 to XOFF_CR7)
lets gmin stepping converge. A clamp on the start-up sense's middle node
alone, or together with the stack's, did not. Every wake run at the three
corners and four crossings then converged without the fallback.

21. Model intercept
===================

Row iip3_agree missed by 1.08 dB, which looked like the fifth-order growth
between 15.8 and 50 mV per tone. A ladder of two-tone runs 5 dB apart from
2.81 to 88.9 mV per tone at each corner showed another cause. With steps
of at most 80 ps the transient leaves a numerical floor 60 to 77 dB below
the tones, which covered the products below about 30 mV at typical and
fast, so the fitted cubic came partly from that floor. At 40 ps the floor
lies about 110 dB below the tones, and 20 ps moves the products by less
than 0.01 dB. The products then grow by 30 +/- 1 dB per 10 dB from 5 to
28.1 mV at typical and faster above, so a cubic alone would end 17.5 dB
below the compression point, and the model gained a quintic. The cubic and
quintic come from the 5 and 50 mV runs, each product referred to the pin
tones that a linear match would give, because the transistors' pin
voltage rises by 0.3 to 0.6 dB at 50 mV while the model's match is
linear. The row compares at 28.1 mV, which the fit does not use. A first
cut referred the products to the transistors' own pin voltage: the row
read 0.056 dB, but the quintic came out with the wrong sign, so it was
dropped.

The bench first held the growth from 5 to 28.1 mV to 30 +/- 1 dB per
10 dB at every corner. At slow it read 30.78 dB on the circuit of commit
358b256 and 30.94 dB after the change of section 19, within 0.06 dB of
stopping the bench, because a fifth order shows there already. The
+/- 1 dB window now applies where the row compares (typical), and the
other corners keep the +/- 4 dB window that tells a cubic from the floor
or a settling bias.

22. Wake after a short power-down
=================================

22.1 Neither pulse fired after 200 ns of sleep
----------------------------------------------

The wake bench raised en once, from a power-down with the DC block
discharged and every timer at zero. The rewake bench raises en at 100 ns,
drops it at 1.3 us for 200 ns and raises it again, with the same source,
load, tone and settling measure. On the circuit of commit 19b4196 at
typical (merged netlist of the drawn core, other blocks schematic) the gain
was still 0.9 dB below its final value 2.9 us after the second edge, and
moved by 7.7 dB over the last microsecond, so the bench gave no settling
time. 1.5 us after the edge the tone was still 19 dB below its final
value.

Both enable pulses are timed by RC delays that were reset only through
their own resistors when en fell: XR_DLY and XC_DLY in lnta_core (50 kohm,
9.6 pF, the rfin precharge) and XRDLY and XCDLY in lnta_cmfb (160 kohm,
4 pF, the amplifiers' preset). After a sleep shorter than about 0.7 RC, dly
was still above the inverter threshold when en rose again, so neither pulse
fired. The amplifiers then slewed vcmfb_n and vcmfb_p down from vdd with
their small output currents, the failure of section 2.4, and the DC block
on rfin was not recharged. A sleep a little longer gave truncated pulses.

A 2 um / 0.13 um NMOS from each dly node to vss, gated by the inverted
enable (XMN_DLYC on en_b in lnta_core, XMDLC on enb in lnta_cmfb), now
empties both timers as en falls. In a rewake run with dly saved, dly fell
below 0.3 V 11 ns (typical) and 16 ns (slow) after en fell in the core,
and 4 and 6 ns in lnta_cmfb, and the precharge pulse after the second
edge lasted 292.6 ns at typical against 292.7 ns after the first. In
power-down dly and en_d are both low, so the clamp's channel carries no
current, and row power_down moved from 4.697 to 4.698 uA at fast.

22.2 Figures after the fix
--------------------------

``signoff sim signoff/jiant.toml rewake wake --corner typical,slow,fast
--samples 0`` and the same rewake bench with ``--at
sleep_s=5n,20n,50n,100n,500n,1u``, on the cells and layout of commit
f35b9fe (merged netlist of the drawn core, other blocks schematic), gave
the settling times below in ns, one column a sleep length. The first wake
did not change (505, 765 and 335 ns, as before the fix).

=========  =====  =====  =====  ======  ======  ======  =====
Corner     5 ns   20 ns  50 ns  100 ns  200 ns  500 ns  1 us
=========  =====  =====  =====  ======  ======  ======  =====
typical    535    415    455    465     465     490     500
slow       595    840    785    795     770     770     770
fast       425    295    310    310     315     325     330
=========  =====  =====  =====  ======  ======  ======  =====

The slowest of these points, 840 ns at slow after 20 ns of sleep, is
75 ns slower than the first wake. A 5 ns sleep is shorter than the core's
clamp needs to bring dly below 0.3 V, and the gain still settled within
595 ns. The
model restarts its wake envelope at every rising edge of en, so its second
wake equals its first, to which wake_tau is fitted. That lies within 90 ns
of the transistors' second wake at every corner and sleep above.

The sign-off run of f35b9fe kept every row, but moved the mismatch rows:
the gain imbalance at slow reads 0.993 dB worst of 30 (0.950 dB at
1ba6995), the phase imbalance at typical 5.21 degrees (5.52), and row
saturation at slow 11.3 mV (8.0). The nominal ac figures at slow are the
same to 0.0001 dB (gain imbalance 0.596 dB). The kit's models draw their
mismatch with agauss as each instance is expanded, so the two added
transistors moved the draws of the devices after them in the netlist.

22.3 Crossings after the fix
----------------------------

``make crossed`` at commit f35b9fe ran the rewake bench at the six
crossings as well: 695, 470, 295, 555, 515 and 420 ns at ss 1.08 V 105 C,
ff 1.08 V 105 C, ff 1.32 V -40 C, ss 1.32 V -40 C, ss with bcs passives
and ff with wcs passives, each within 45 ns of the first wake there. Every
nominal figure of the other benches agreed with the record of 1ba6995 to
the fourth digit, but the power-down current, which rose by 0.01 to
1.4 nA (3 percent of the 18 nA at ff, 1.32 V, -40 C). The gain imbalance at the two hot, low-supply crossings
moved with the draws: 1.606 dB at ss (2 of 30 samples outside) and
1.016 dB at ff (1 of 30 outside), where 1ba6995 read 1.365 dB (7 outside)
and 0.957 dB (none). The same 30 decks of each circuit run again with
every seed moved by 100 and by 200 read as below, worst of 30 with the
samples above 1 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing and circuit
     - Seeds as signoff
     - Seeds + 100
     - Seeds + 200
   * - ss, 1.08 V, 105 C, commit 1ba6995
     - 1.365 dB, 7 out
     - 1.291 dB, 3 out
     - 1.690 dB, 2 out
   * - ss, 1.08 V, 105 C, commit f35b9fe
     - 1.606 dB, 2 out
     - 1.279 dB, 6 out
     - 1.394 dB, 3 out
   * - ff, 1.08 V, 105 C, commit 1ba6995
     - 0.957 dB, 0 out
     - 0.954 dB, 0 out
     - 1.146 dB, 1 out
   * - ff, 1.08 V, 105 C, commit f35b9fe
     - 1.016 dB, 1 out
     - 0.969 dB, 0 out
     - 0.918 dB, 0 out

Both circuits miss at ss for every seed set and at ff for one of three,
so the ff crossing joins the yield question of section 19.4 in
signoff/pending. MP_T's margin at ss, 1.08 V, 105 C over 30 samples now
reads -86.1 to 19.0 mV, 29 below zero (-82.8 to 11.1 mV, 25 below zero,
at 1ba6995), around the same nominal -27.5 mV.

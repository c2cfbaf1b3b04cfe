# lirampclock design notes

The reasoning behind the blocks' sizes, one section a block. The figures from a simulation name the
configuration and bench that gave them; the rest are design values worked out from the equations.

## Period

Ramps A and B charge in turn, each from its discharged level with the current I_RAMP into the code's
capacitance C(D), until it crosses VREF = I_VREF*R; the crossing sets the phase latch, which releases the
other ramp and, after the discharge delay, discharges this one. Each half period is the ramp time plus tau,
the time from the crossing to the other ramp's release (comparator, latch and discharge gate):

    T(D) = 2*(R*C(D)*I_VREF/I_RAMP + tau),    C(D) = C0*(D + Dc)

I_VREF and I_RAMP are mirrored from the same bias gates, so their ratio holds whatever VBAT and the absolute
bias current are, and T is linear in the code D.

## Bias

The PTAT core is a constant-Gm loop: a weak-inversion pair of 2 and 16 identical fingers (1:8) with Rb under
the wide one, so the two gate-source voltages differ by n*VT*ln(8) and each branch carries

    2*I_P = n*VT*ln(8)/Rb.

Each branch runs through two mirror units, so that a one-unit mirror device carries I_P. The doubled core
current doubles the gm that drives VBP, whose load is the gate of every P mirror unit of the macro (about 40
units), and the loop settles faster. W/L = 5 a finger keeps the pair in weak inversion at every corner, and
W = 5, L = 1 keeps the gate load on vbn small: a heavy vbn makes the loop slew after the start-up's overshoot.
Mn2c, gated at c1 (the CTAT leg's Mc2 gate, about 1.5-2.2 V above VSS once the core runs), holds the wide
device's Vds near the narrow one's whatever VBAT is, without a bias branch of its own that would also need
starting. Gated at VDD, it coupled VDD's rise into the loop, and I_P ran about 5 % high while both rails rose.

The CTAT leg sets I_C = Vgs(Mc1)/Rc: Mc1 senses vr = I_C*Rc, Mc2 follows it and closes the loop through the
pfet mirror, and Ccc on c1, the loop's high-impedance node, makes the dominant pole.

Temperature. I_P rises with temperature and I_C falls. With a_P, a_C and a_R the temperature coefficients of
I_P, I_C and the resistor unit, a mix of p P units and c C units has the coefficient

    a_mix = (p*I_P*a_P + c*I_C*a_C)/(p*I_P + c*I_C).

VREF = I_VREF*R is flat when I_VREF's mix has a_mix = -a_R; the ramp current is flat when its mix has a_mix of
zero. Rc (17 units, I_C about 0.64 uA against I_P about 0.34 uA at tt, 27 C) sets I_C/I_P so that equal P and C
units meet the first condition; 10 P to 7 C units then meet the second, and I_VREF/I_RAMP carries minus R's
coefficient and R*I_VREF/I_RAMP, hence the period, is flat. Every resistor is a string of one unit of
res_high_po, the same as R0's, so R0/Rb, R0/Rc and Rkn/R0 are ratios of whole units and VREF's PTAT part has
no sheet corner.

Cascode gate. VBPC comes from a long pfet diode whose Vsg exceeds the unit's by about the mirror devices'
Vsd. It is fed by a copy of Mc1 from the CTAT loop, which settles first; fed from the PTAT loop, VBPC and that
loop pull each other into a slow tail. One copy into two diodes gives the density of two copies into four at
half the current. Cbpc, to VBAT, makes VBPC follow VBAT's ramp and stands in for gate load that the narrow
ramp and VREF cascodes do not give; without it the start-up ran away in the ceiling bench at ss, -40 C,
VBAT 3.0 V.

Start-up. s is pulled up from VDD by two long pfets in series; while s is high, long nfets pull VBP, VBPC and
VBC down until both loops conduct. A wide series pair gated by vbn and vr then pulls s to VSS: only when both
loops run does the start-up let go. The logic that s gates (x's pull-up, RDY's latch, C_T's reset, VCL's
hold) reads it through an inverter whose thick-oxide nfet sets its switching point high where s rests highest:
1.23 V (0.62 VDD) at fs, -40 C, 1.98 V, and 0.48-0.74 VDD over the corners (the inverter alone, dc). Over
mismatch and at the cold fast corners s comes to rest anywhere from 0.1 V to about 1.17 V once the loops run.
A thin-oxide nfet made long enough to switch as high would load s with some 15 fF, which slows the whole
start.

Holding the long-unit lines. Until the core conducts, the lines VBPL and VBCL and their drivers' d nodes are
held at VSS, so that each start rises from below, where the followers are strong. Two nodes hold them: sl,
pulled up from VDD, serves a release by PD; sv, on VBAT and pulled up by long pfets gated at VDD, serves a
release by VDD's rise, with VBAT or after it, which sl does not survive. Both fall once vbn and c1 rise.
Each line's loop integrates on its d node, which follows VBAT; its compensation capacitor and the body of the
resistor in front of it are on VBAT, so that a rising VBAT does not draw their charge from the reference. What
is left of that draw (most of it tied to the native follower, whose body is the substrate: with its body at its
source, in a diagnostic run, the lines' error about halved) the replica's source string makes up: its units lie over an n-well on VBAT and push a current in step
with VBAT's rise into the replica's source, which takes as much off the replica's pull on d. VBPL's replica has
only six units, all over VBAT, and makes up part of its line's draw; VBCL's has 34, and its top ten make up
about all of it. More would put I_C's error below I_P's, and I_RAMP, with more P units than I_VREF, would run
further ahead of VREF. Rpc, which sets the long units' cascode gate VBPCL, lies over VBAT too. While VBAT
rises VREF runs high by about 0.35 % per 0.1 V/us of its slope at typical (VREF 1.279 % off at RDY with both
rails rising in 10 us, row vddrise_ramp_vref_at_rdy_pct in the CI run of ad15396), and I_RAMP with it.

Clamp gate. The ramp clamp (an nfet from the cascode's drain to the ramp, gate VCL) passes I_RAMP while the
ramp is below VCL - Vgs(Mcl, I_RAMP). The replica Mkr carries I_KN (one P and one C unit, about 1 uA) through
Rkn:

    VCL = I_KN*Rkn + Vgs(Mkr),    knee = VCL - Vgs(Mcl) = I_KN*Rkn + (Vgs(Mkr) - Vgs(Mcl)).

Mkr runs at the clamp's current per square (W/L = 1/4 at about 1 uA against W/L = 2 at about 8 uA) and at the
same body bias, so the two Vgs differ only by the longer replica's higher threshold; Rkn (17 units) sets the
knee back down. I_KN has VREF's mix, so I_KN*Rkn is as flat as VREF. Ckn holds VCL against the clamps' gate
kick at each discharge and filters the start-up's current overshoot, which a ramp that is never discharged
would otherwise follow.

RDY: settling detector. y is a replica of VREF at an eighth of its current (one P and one C unit on the
lines, into 8R) with Cy from y to b, the diode node of Md, fed by I0 = I_C/2. A current i through Cy moves
Md's current to I0 - i (y falling) or I0 + i (y rising). Two comparators of mirrors read it:

    falling: Mm = 5/4 Md against Ir = I0, m rises while i > 0.2*I0
    rising:  Mr = 3/4 Md against Ir2 = I0, m2 falls while i > I0/3

and either holds C_T reset. While the start-up is active C_T is held reset and m2 is held low, so that the
rising side starts in its 'moving' state and holds C_T over the peak of y's first overshoot, where neither
side sees enough current. On y's exponential decay (time constant Ry*Cy) the falling side lets go when y's
error is Ry*0.2*I0, that is 0.2*I0/(I_P + I_C) of y, about 6 %. Then C_T is charged by I_T = I_P/2 until Mt,
a copy of Mc1, trips near Vgs(Mc1):

    t_p = C_T*Vgs(Mc1)/(I_P/2),

long enough for VREF (R*Cv about 29 ns) to come within 0.5 %. The margins at rest, a quarter of I0 on each
side, are differences of mirrors, which mismatch eats; I0, Ir and Ir2 are each two strings of four C units
for that reason. x falls once Mt trips, and RDY = !(x | PD) is latched until PD.

## VREF

R is R0 (six units in series, about 460 kOhm) in parallel with R0/3 (two units and a trim piece), about R0/4,
fed with 8 P and 8 C units (about 8 uA, equal to I_RAMP). VREF must be within 1 % of its final value when RDY
rises, after a start-up whose overshoot drives it well above that value; R0/4 settles four times faster than R0
on the same Cv. The quarter impedance also divides the comparators' kickback on VREF by four.

Cv, about 0.25 pF (11 x 11 um of MIM), gives R*Cv about 29 ns. I_RAMP follows the bias lines at once, and VREF
follows I_VREF through R*Cv, so whenever the bias moves, VREF/I_RAMP, which sets the period, is off by about
R*Cv times the bias's relative rate of change. The bias moves in the start-up's overshoot and whenever VBAT
rises or stops rising: at 0.9 V/us the currents run some 3 % high, and the lines settle back within about
0.25 us of VBAT's stop. With 1 pF (115 ns) the periods just after both rails stopped rising in 4.5 us ran
up to 1.682 % long at ff, 125 C, code 0 (bench vddrise on commit 7c5ff1d); with 0.25 pF and the bias of
F34, 0.156 % (row vddrise_ramp_ff_settle_pct in the CI run of ad15396).

Centring trim. With t the trim piece in units, R/u = 6*(2 + t)/(8 + t) against 1.5 for R0/4: t of about
0.24 (18 um) raises R, VREF and the RC part of the period by about 8.6 %, which sets the code range's two ends
symmetrically about 10 MHz at the slowest and fastest process crossings, where the range is tightest.

## Ramp sources

Each ramp current is 10 P and 7 C units (the flat mix, see Bias) of the same W=2 L=2 unit as every mirror of
the macro, each a separate instance (the kit's model bins do not scale from one W to another), and ramps A and
B are separate instances so that they mismatch independently. While the clamp conducts, the node behind it
follows the ramp, so every device on either node loads the ramp and adds to Dc: the cascode is narrow
(W=6, at L=0.6 the shortest L whose drain current does not rise with Vsd) and the clamp is one finger at the
shortest L (in triode below the knee, its whole channel is on the ramp). The bleed sinks about I_RAMP/25 from
each ramp: a ramp whose discharge is never asserted settles where the clamp's subthreshold current equals
the bleed, above the knee by the clamp's Vgs step from I_RAMP down to the bleed current.

## Capacitor array strays

A series string of MIM plates loses weight to its inner nodes' capacitance to substrate, and an off bit's
floating bottom node still loads the ramp. The string's input capacitance is folded from the switch end up:
with Cp a plate, c_k the stray on inner node k and y the capacitance seen below it,

    y <- series(Cp, y) + c_k,    series(a, b) = a*b/(a + b),

starting from the switch node's junction and plate strays (off) or a short (on). A bit's weight is its on
value minus its off value. The strays are fixed while the MIM moves with the cap corner, so a string's loss
moves with the corner; plates are turned (met3 bottom plate or capm top plate towards the switch) so that
every string loses about the same fraction.

## Comparators

Adaptive bias. Each stage's tail is an nfet_01v8_lvt gated by the stage's own ramp, in parallel with a floor
mirrored from IFL: the stage draws its full current only as the ramp nears VREF, and the floor keeps it biased
with its outputs apart while the ramp is low. A comparator draws 15.7 uA on average over a 10 MHz cycle at tt,
27 C, against 88.7 uA for a fixed-bias copy of equal delay (signoff sim signoff/lirampclock.toml adaptive
--corner tt).

Stage 1 level shift. The CMFB network holds the loads' gate G where the loads carry the stage current; Mls
draws I_ls from the midpoint through R_ls, and that current reaches it from the outputs through the two CMFB
resistors, so the outputs' common mode sits

    V_out,cm = G + I_ls*(R_ls + R/2)

above the gate. At ss, -40 C, 1.62 V the outputs would otherwise sit at VDD - Vsg(pfet), too low for stage 2's
lvt pair and its tail. Cls bypasses R_ls for the loop: R_ls with the load gates alone makes a pole far too
slow for the tail's wake-up.

Stage 2 takes stage 1's outputs on a short, wide weak-inversion pair for the lowest Vgs; its offset is divided
by stage 1's gain. Its tail is 1.5 times stage 1's (W = 1.26 um): at ss, -40 C it sits in triode at the
crossing (Vds about 0.1 V, set by stage 1's common mode), and stage 2 with the converter after it takes most of
the delay at code 63 (at ss, -40 C stage 1's differential crosses 0.85 ns after the ramp crosses VREF, stage
2's at 1.83 ns, the output at 3.75 ns). Twice stage 1's tail, or converter pfets of W = 2 um, cut the delay by 0.5-0.7 ns each but put the
macro at 204-223 uW at tt, against 200 uW.

Stage 2 CMFB. The loop runs from the load gates through the loads to the outputs, whose pole is dominant
(about 30 MHz), and back through the two CMFB resistors to the load gates, whose pole (R/2 with the gates'
capacitance) sat near the 355-475 MHz crossover: 44 deg at ss and tt, -40 C. A 1.5 x 1.5 um MIM (about
5.5 fF) across each resistor lets FB follow the outputs above the resistors' corner: 87.7 deg or more at
every corner and temperature end (signoff sim signoff/lirampclock.toml cmfb --at temp=-40,125). Halving the
resistors instead gave 53.6 deg but less as stage 2's current rose, and lowered its gain; a capacitor on the
load gates moves that pole the wrong way. The capacitors load each output differentially by their 5.5 fF: stage 2
takes about 0.2 ns longer at code 63, which the wider tail wins back.

Delay spread. The code-63 delay over mismatch is set by the input-referred offset divided by the ramp's slope
(about 11 mV/ns), far more than by VREF: over the 32 samples of the locked row, the code-0 and code-63 delays
spread by the same 39-40 mV once multiplied by their slopes, and VREF explains a fifth to a quarter of the
code-63 spread (-8 to -13 ns/V). At the crossing stage 1's loads (W = 8, L = 0.15) run at gm/Id 17 against the
pair's 22, so their Vt mismatch (7.6 mV sigma between the sides) outweighs the pair's (3.9 mV). Longer loads
cut it but load the CMFB's gate node, and stage 1's common mode then falls as the tail wakes; see the design
failures.

Converter. Two pfets, quarter copies of stage 2's loads, turn stage 2's outputs into currents; an nfet mirror
of 6 sets x's threshold. x rises only when the pfet on INN carries six times the pfet on INP's current, so x
stays low until INN is well below INP, and while the ramp is low, against the quarter pfets' and the mirror's
mismatch; the threshold tracks the loads' Vsg at every corner. With a ratio of 3, one of 8 mismatch samples of
the drawn pair fired with its ramp at 0.59 V (signoff sim signoff/lirampclock_crossings.toml osc --corner
sf_fast --at code=61). A floor pull-down of a quarter of IFL holds x low while the pfets carry only tens of
nA. The NOR's pull-up is on the comparator's switched rail, so OUT cannot rise as RDY opens the rail: y rises
with it.

Rail switch. In power-down and before RDY the floors are zero and the ramps low, yet the loads, lvt pairs and
tails still leak at ff, 125 C; a high-Vt header cuts them, wide enough that its drop stays small at the
current peak of a crossing.

## Phase logic

The latch's release edges leave it before the CLK buffer: DISB's gate takes Qb (one stage after OUTA) and
DISA's takes Q (one stage after OUTB), so the block's part of tau is three gates. OUTA to DISB falling and
OUTB to DISA falling take 0.16 ns at tt, 0.22 ns at ss and 0.12 ns at ff (signoff sim bench/dev.toml phase
--corner tt|ss|ff, outa_release_ns and outb_release_ns).

Discharge delay. Each of the two starved stages discharges a MOS gate load C_g = Cox*A through an nfet of
length L = 1.83 um, whose current goes roughly as

    I ~ mu*Cox*(W/L)*(VDD - Vt)^2,    t = C_g*dV/I ~ A*L*dV/(mu*W*(VDD - Vt)^2):

Cox cancels between load and current, and with heat the fall in mobility offsets the fall in Vt. Both CLK
edges are delayed by the same kind of edge (stage 1 delays CLK rising, stage 2 CLK falling), and the slow DIS
pull-ups (L = 0.42 um) take a share of tau_d, since their edge spreads less over corners than the starved
stage alone. tau_d is 2.82 ns at tt, 4.06 ns at ss and 2.35 ns at ff, 1.82 ns at ff, -40 C and 4.49 ns at ss,
125 C (signoff sim bench/dev.toml phase --corner tt|ss|ff, with --at temp=-40|125).

Leakage. Every pfet is at least 0.25 um long: an off pfet_01v8 of 0.15 um leaks far more at ff, 125 C. The
block draws 7.8 nA in power-down there (signoff sim bench/dev.toml phase --corner ff --at temp=125 --at
vdd=1.98, ipd_na).

## Top level

Route loads are wire-load estimates from the floorplan, blocks in one column about 150 um tall, at 0.2 fF/um
of met2 with its neighbours: 8 fF for a ramp (about 40 um), 12 fF for a bias gate (60 um), 6 fF for a logic
net (30 um).

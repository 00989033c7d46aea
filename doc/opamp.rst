.. ------------------------------------------------------------------------------
.. opamp.rst     op-amp of the VGA, datasheet section
.. ------------------------------------------------------------------------------

======
Op-amp
======

1  Design
=========

The op-amp of the VGA is a two-stage amplifier whose first stage is an
NMOS-input folded cascode. The input pair (input_pair, 160/1 each side) sits on
one wide tail device MT. PMOS current sources MP1 and MP2 hold the pair's
drains, the folding nodes FA and FB, near 1.3 to 1.5 V. PMOS cascodes MP3 and
MP4 fold the signal into the NMOS low-voltage cascoded mirror (fold_mirror),
whose output OUT1 drives the PMOS common-source second stage M6. M7 is its NMOS
sink. The auxiliary pair (aux_pair, 10/1 each side, tail MTA) shares the
folding nodes, and its inputs AUXP and AUXN are ports for the restore loop.
INP is the pair side whose drain folds into the mirror output, so the amplifier
is non-inverting from INP to OUT.

The sink is class AB. The MiM capacitor CB of the cell sink_cap couples OUT1
into the gate G7 of M7. While OUT falls, OUT1 rises and turns M6 off, and the
same edge lifts G7, so that the sink can carry the network current, the load
current and the Miller current together. While OUT rises, G7 drops and the
sink gives way to M6. CB and the gate capacitance of M7 (about 1 pF for its
200 um2 of gate, Kit and tool notes, section 1) divide the edge.

G7 has no resistor to the bias. Its level is kept by a one-sided restorer
with a bias branch of its own. One PMOS bank unit MGP feeds the diode MGK (16
NMOS units) stacked on the diode MGR (one unit). MGR carries the unit current
at the size of MB1, so its gate VBG sits at VBN. MGK carries the same current
over 16 units of width, so its gate VKG lies one subthreshold diode drop above
VBG. The restorer MGC, an nfet 1/1, has its drain on VBG, its gate on VKG and
its source on G7.

At rest G7 sits at VBG, MGC has no drain-source voltage and is in weak
inversion, and M7 mirrors MGR with its 40 units. When G7 falls below VBG, G7 is
the source of MGC and its gate drive grows by the fall, so MGC pulls G7 back.
When G7 rises above VBG, VBG becomes the source, the gate drive stays at the
diode drop of MGK, and MGC conducts only its small subthreshold current, about
1/80 of the unit current by the width ratio of MGC and MGK. The bias core does
not see the charge of CB, because MGC draws it from VBG, the node of its own
branch.

The restorer does not hold G7 well enough after an overload. In a 2 us
overload that clips the output low, MGC drains most of the lift of G7 (184 mV
down to 29 mV at ff_hot on the schematic). On the return G7 is driven about
200 mV below VBG, and MGC, whose pull-up grows only exponentially from its
small current, leaves it 68 mV low one bunch crossing later. M7 then carries
less than half its rest current, and a pulse at that crossing overshoots
(VGA, section 8.3, and Design review, section 7, case R2-1). After an overload
that clips the output high, G7 is lifted 93 to 146 mV above VBG at the next
crossing and needs 2.7 to 6.3 us to return, while M7 carries 3 to 4 times its
rest current. The pulse there holds its shape (same review).

The slew boosters MSA and MSB help the first stage when a large input step
takes the whole tail current to one side. The tail (32 units) is larger than
each folding source (26 units), so the folding node on that side collapses.
MSA has its gate on FA and pulls OUT1 up when FA falls, which speeds the
falling edge of OUT. MSB has its gate on FB and pulls the mirror input IN up
when FB falls, which pulls OUT1 down and speeds the rising edge. Their sources
are on VDD and their gates on the folding nodes, which MP1 and MP2 hold near
VDD, so the gate drive at rest is only 0.30 V (ss_cold) to 0.50 V (ff_hot).
MSB (5/0.5) is then off. MSA is 0.18 um long, so that its lower threshold
turns it on earlier, because in the extraction FA collapses slower than in the
schematic (its junction and wiring capacitance). The same threshold lets MSA
conduct at rest at the hot corners (section 3). At 0.15 um it conducted
11.2 uA per finger at ff_hot, which lowered the open-loop gain enough to take
the gain law of the VGA to 2.15 % there (Design review, section 5, case E2).

The compensation is a Miller capacitor from OUT1 to OUT, made of the MiM bank
comp_caps and its transmission-gate switches comp_switches, with the nulling
resistor RZ between OUT1 and the common node Z of the switches. The bias is a
constant-gm cell with K = 4 and a res_high_po resistor RB, with a start-up
circuit. The cell has no ideal element and no bias pin.

The ports of the cell are listed in the table below.

=====  =========  ===========================================================
Port   Direction  Description
=====  =========  ===========================================================
INP    input      non-inverting input (VIN of the VGA)
INN    input      inverting input, the gain network's common node
AUXP   input      auxiliary pair, side that folds with INP
AUXN   input      auxiliary pair, side that folds with INN
OUT    output     drives 2 pF and the gain network
C0     input      compensation code, bit 0 (high switches K0 in)
C1     input      compensation code, bit 1
C2     input      compensation code, bit 2
VDD    supply     1.8 V
VSS    supply     ground and substrate
=====  =========  ===========================================================

2  Devices
==========

Every device outside the subcells is listed once, in ``DEVICES`` of
``kulver_gain/opamp.py``. The op-amp schematic and the six block cells of the
op-amp block cells section are both written from that table. The devices are
given in the table below, as fingers of W/L in um.

=========  ======  ==================  =======  ===================================
Device     Kind    W/L per finger      Fingers  Role
=========  ======  ==================  =======  ===================================
MT         nfet    5/1                 32       tail
MP1, MP2   pfet    6/2                 26 each  folding current sources
MP3, MP4   pfet    5/0.5               16 each  folding cascodes
MSA        pfet    5/0.18              3        slew booster of OUT1, gate on FA
MSB        pfet    5/0.5               3        slew booster of IN, gate on FB
M6         pfet    5/0.35              20       second stage
M7         nfet    5/1                 40       second-stage sink, gate on G7
MGP        pfet    6/2                 1        restorer branch source, drain on
                                                VKG
MGK        nfet    5/1                 16       restorer level shift, diode on
                                                VKG, source on VBG
MGR        nfet    5/1                 1        restorer reference, diode on VBG
MGC        nfet    1/1                 1        G7 restorer, drain VBG, gate VKG,
                                                source G7
MTA        nfet    5/1                 3        auxiliary tail
MB1        nfet    5/1                 1        bias core, diode
MB2        nfet    5/1                 4        bias core, K = 4, source on RB
MB3, MB4   pfet    6/2                 1 each   bias core mirror, MB3 the diode
MB5, MB6   nfet,   5/1, 1.5/2          1 each   VCP branch, MB6 the diode
           pfet
MB7, MB8   pfet,   6/2, 1/4            1 each   VCN branch, MB8 the diode
           nfet
MSU1       pfet    0.42/8              1        start-up pull-up, gate on VSS
MSU2       nfet    5/1                 2        start-up sense, gate on VBN
MSU3       nfet    1/1                 1        start-up injector into VBP
RB         poly    1.41 x 30           1        bias resistor, res_high_po
RZ         poly    1.41 x 1            2        nulling resistor, in parallel
=========  ======  ==================  =======  ===================================

The subcells are listed in the table below.

=============  =================================================================
Cell           Content
=============  =================================================================
input_pair     32 fingers of 5/1 each side, cross-coupled quad, ring on VSS
aux_pair       4 fingers of 2.5/1 each side, cross-coupled quad
fold_mirror    bottom devices 8 fingers of 5/2, cascodes 4 fingers of 5/0.5
comp_switches  transmission gates of nfet 2 um and pfet 4 um at L = 0.15 um
comp_caps      cap_mim_m3_1 units of 12.5 x 12.5 um, ringed by dummy units
sink_cap       CB, one cap_mim_m3_1 of 16 x 16 um from OUT1 (bottom plate) to
               G7 (top plate)
=============  =================================================================

The capacitance of CB between its ports, wiring included, is 545.9 fF at tt,
612.7 fF at ss_cold and 483.0 fF at ff_cold (``signoff sim signoff/vga.toml
sink_cap --corner tt,ss_cold,ff_cold`` on the extraction, commit 7441347). Its
strays to the substrate are 7.5 fF on OUT1 and 2.3 fF on G7.

3  Bias
=======

MB1 and MB2 (K = 4) with RB between MB2's source and VSS set the bias current,
and the PMOS mirror MB3 and MB4 closes the loop. Every NMOS device whose gate
is VBN is a whole number of 5/1 units, and every PMOS device whose gate is VBP a
whole number of 6/2 units, so the branch currents are ratios of unit counts.
The tail takes 32 units, the auxiliary tail 3 and each folding source 26. The
folding branches get the difference of the sources and the pair. MB6 sets VCP
and MB8 sets VCN, each fed by one unit. MGP feeds the restorer branch with one
unit, and M7 mirrors its diode MGR with 40 units of the same size, because G7
rests at VBG.

The start-up device MSU3 pulls VBP low while SU is high. MSU1, a long PMOS with
its gate on VSS, pulls SU up, and MSU2 pulls it down once VBN rises, which
turns MSU3 off.

The bias figures are given in the table below. They come from ``signoff sim
signoff/vga.toml opamp_op --schematic --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` (operating
point at VIN = VREF, commit 406fddb).

=======  ===========  =======  =======  =======  =============
Corner   Core (uA)    VCP (V)  VCN (V)  SU (mV)  MSU1 (uA)
=======  ===========  =======  =======  =======  =============
tt       8.95         0.235    1.147    5.6      1.40
tt_cold  7.58         0.243    1.069    5.4      1.44
tt_hot   10.02        0.233    1.220    5.9      1.39
ss_cold  6.51         0.259    1.066    5.4      1.30
ss_hot   8.61         0.260    1.203    5.7      1.21
ff_cold  9.19         0.215    1.083    5.2      1.60
ff_hot   12.15        0.194    1.256    5.8      1.57
=======  ===========  =======  =======  =======  =============

The restorer and the slew boosters at rest are given in the table below, from
the same run. G7 lies within 1 uV of VBG at every corner, and MGC conducts
below 1 pA. The supply current is that of the whole op-amp.

=======  ======  =========  ========  ===========  ===========  ======
Corner   G7 (V)  VBG - VBN  VGS, MGC  MSA, one     MSB, one     Supply
                 (mV)       (V)       finger (nA)  finger (nA)  (mA)
=======  ======  =========  ========  ===========  ===========  ======
tt       0.692   -1.22      0.687     9.32         0.003        0.869
tt_cold  0.716   -1.16      0.737     0.007        < 0.001      0.736
tt_hot   0.676   -1.30      0.647     276          1.17         0.973
ss_cold  0.724   -1.17      0.750     < 0.001      < 0.001      0.632
ss_hot   0.681   -1.25      0.658     103          0.41         0.836
ff_cold  0.711   -1.21      0.726     0.10         < 0.001      0.892
ff_hot   0.674   -1.43      0.640     777          3.90         1.181
=======  ======  =========  ========  ===========  ===========  ======

MSA conducts 2.3 uA at rest at ff_hot (three fingers), which lowers the
output resistance at OUT1 and with it the open-loop gain. The least open-loop
gain fell from 92.9 dB before the boosters to 81.3 dB (ff_hot, section 5.1),
and the law deviation of the VGA at ff_hot rose from 0.371 % to 0.420 %
(VGA, section 3). At 0.15 um MSA conducted 11.2 uA per finger at ff_hot in
the same bench (commit 27ded9f).

4  Compensation
===============

The bank has a fixed part CF of 3 units and binary parts K0, K1 and K2 of 2, 4
and 8 units, so the span from cap code 0 to cap code 7 is 17/3 and each code
step adds 2 units. The unit is a MiM square of 12.5 um, 320.1 fF at tt
without wiring. It was reduced from 13 um when the class-AB sink and the slew
boosters were added, because the settling row (opamp_settle) is the tightest
of the op-amp rows with them. Every unit capacitor has one unit transmission
gate, so every branch has the same RC product. Group values, strays and
on-resistances are given in the MiM capacitor bank and compensation switch
sections. The gates
conduct through their nfet alone at OUT1 (0.57 V at the baseline to 0.83 V
at the bottom of the swing in the run of section 3), where the pfet has too
little gate drive.

RZ is two res_high_po units of 1.41 x 1 um in parallel, 334 ohm by the unit
formula of the gain network section. It carries most of the nulling
resistance, because a resistor of the same kind as RB tracks the bias, which
sets gm6, over the corners, and the gates alone do not (section 6).

The feed-forward capacitor across RF belongs to the vga cell. The benches put a
kit MiM device of 16 x 16 um (about 0.51 pF by the kit's 2 fF/um2) between
OUT and INN in its place. With 4 x 4 um the code-0, cap-code-0 step
overshot by 85 % at ff_cold in the draft sizing runs of section 6.

5  Figures
==========

The op-amp is measured in closed loop on the extracted op-amp, resistor_array
and gain_switches, joined as in the VGA, with VREF at 1.2 V through 1 ohm, 2 pF
at OUT and AUXP, AUXN on VREF (``benches/opamp.sp``). The open-loop gain is
OUT over INP minus INN at 100 Hz, the rise time is 10 to 90 % of a 5 mV input
step, and settling is to 1 % of the step from its start. The own rows of the
op-amp are given in the table below, with their limits.

==================  =======================================  ========
Row                 Figure                                   Limit
==================  =======================================  ========
opamp_a0            open-loop gain, least of codes 0 and 31  >= 74 dB
opamp_tr_reach_min  rise, gain code 0 at cap code 7          >= 12 ns
opamp_tr_reach_max  rise, gain code 31 at cap code 0         <= 21 ns
opamp_settle        1 % settling of both steps, larger       <= 60 ns
==================  =======================================  ========

5.1  Closed-loop figures
------------------------

The figures below come from ``signoff run signoff/vga.toml`` at commit 406fddb
(extracted netlists with R and C), and the noise from ``signoff sim
signoff/vga.toml opamp_noise --corner
tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` at the same
commit. The two transients take the rise bench's truncation tolerance
(``option trtol=1``) and steps of at most 2 ns. The supply current is that of
the op-amp at the baseline (VIN = VREF). Every row holds at every corner.

=======  ========  =========  =========  ==========  =========  ========  ===========
Corner   A0 code   A0 code    Rise g0,   Rise g31,   Settling   Current   Noise at
         0 (dB)    31 (dB)    k7 (ns)    k0 (ns)     (ns)       (mA)      1 MHz (nV)
=======  ========  =========  =========  ==========  =========  ========  ===========
tt       99.9      96.9       19.01      14.38       39.7       0.918     9.76
tt_cold  104.2     98.8       18.53      13.92       37.7       0.777     8.91
tt_hot   87.9      87.3       19.58      14.93       41.8       1.026     10.57
ss_cold  105.7     99.8       24.36      18.16       51.9       0.662     9.23
ss_hot   93.3      92.2       25.91      19.63       53.7       0.875     10.98
ff_cold  102.5     97.5       13.45      10.12       27.9       0.952     8.56
ff_hot   81.3      81.3       14.14      10.89       29.3       1.258     10.15
=======  ========  =========  =========  ==========  =========  ========  ===========

The least open-loop gain is 81.3 dB (ff_hot), so the gain error G/A0 at
code 31 is below 0.1 %. The reach rows hold by 1.45 ns (ff_cold) and 1.37 ns
(ss_hot), and settling by 6.3 ns (ss_hot). Against the op-amp before the
full-size pulse change (rise-bench landing) the reach figures are 0.3 to
0.6 ns longer and settling up to 4.8 ns longer. The change made the
compensation unit 12.5 um in place of 13 um and added CB, the restorer and the
boosters, and which of them lengthens the small-step figures was not
examined.
The noise is above the plan's budget of 7 nV/rtHz and below the 15 nV/rtHz
limit of the noise row of the VGA. A draft noise run at tt on the schematic
of the earlier op-amp with per-device contributions, which is not kept, gave
the input pair 59 % of the noise power, the fold mirror 19 %, the folding
sources 8 %, the auxiliary pair 6 % and the gain network 7 %.

At the baseline the output of the op-amp bench sits below VREF by 0.5 mV at
code 31 at tt and by 10.3 mV at ff_hot (0.92 mV referred to the input), and
by 3.4 mV at code 0 at ff_hot. The offset is largest at the corners where
MSA conducts most at rest (section 3), and its cause was not examined further.
The restore loop must take it up. At 0.92 mV referred to the input it lies
well inside the correction range of at least 8 mV that the plan sets for the
loop, and no row judges it yet.

5.2  Start-up
-------------

The start-up of the bias is judged on the vga cell by the locked startup row
(VGA, section 6). The op-amp's own start-up row of the previous landing ran the
same bench on the extracted op-amp with the network cells around it, and gave
1.14 to 1.35 us at the seven corners. It was removed when the bench moved onto
the vga cell.

The planted fault startup_removed deletes MSU3 from the device table and from
bias_nmos, and its copy now rebuilds the vga cell as well.

5.3  Drain-source margin
------------------------

The least drain-source margin (magnitude of VDS less that of VDSAT) over the
signal path (input pair, tail, folding sources and cascodes, fold mirror, M6
and M7) is given in the table below, at
VIN = VREF and at the bottom of the code-0 swing (VIN 0.267 V lower, VOUT near
0.22 V). It comes from the run of section 3 (``signoff sim signoff/vga.toml
opamp_op --schematic``, commit 406fddb), on the schematic, because the
extraction renumbers the devices that the probes name.

=======  ===========  ===================  ============  ==================  ===========
Corner   At VREF (V)  Device               Bottom (V)    Device              Tail at
                                                                             bottom (V)
=======  ===========  ===================  ============  ==================  ===========
tt       0.148        MP1                  0.105         M7                  0.123
tt_cold  0.112        MP1                  0.109         MP1                 0.126
tt_hot   0.149        MCA                  0.076         M7                  0.117
ss_cold  0.105        MP1                  0.102         MP1                 0.122
ss_hot   0.170        MP1                  0.085         M7                  0.118
ff_cold  0.121        MP1                  0.118         MP1                 0.125
ff_hot   0.111        MCA                  0.064         M7                  0.110
=======  ===========  ===================  ============  ==================  ===========

Every device of the signal path is in saturation with at least 0.105 V at the
baseline. At the bottom of the swing the sink M7 has the least margin, 64 mV
at ff_hot, and the single tail device keeps at least 0.110 V. OUT1 sits at
0.57 to 0.75 V at the baseline and rises to 0.83 V at the bottom of the swing.

6  Sizing notes
===============

The sizes were found with schematic runs of a draft netlist and then of the
committed schematic, at the seven corners. The draft runs are not kept.

The plan let the transmission gates be the nulling resistor. With branches of
equal RC product and no RZ, the gates' on-resistance moved the code-0 rise at
cap code 7 from 12.4 ns at ff_cold to 30.3 ns at ss_hot with a 0.42/0.6 gate,
because it follows neither RB nor the MiM corner, so no bank met both reach
rows. RZ of res_high_po in series with wider gates brought that spread back to
about that of RB Cc.

With RZ in place the ratio of the slow to the fast corner was about 2.0
against the 1.82 of the plan, because the MiM corners add to the RB corners.
A span of 3.8 then left the code-31 reach over 21 ns at ss_hot, and the bank
was moved to CF = 3 units (span 5.67), which leaves adjacent cap codes up to
5/3 apart at the low end.

The first finger-level schematic had the fold mirror's bottom devices within
4 to 27 mV of triode. The mirror was widened to 40/2, VCN raised (MB8 1/4),
VCP lowered (MB6 1.5/2) and M6 widened to 20 fingers to lift OUT1, which gave
the margins of section 5.3.

7  Solver
=========

The op-amp's R and C extraction holds about 40,800 wire resistors, most of
them on the supply rings (``signoff run signoff/vga.toml --only
drc,lvs,pex``, commit 118cb7e). The opamp and startup benches select KLU in their
control section. ngspice has no noise analysis with KLU, so the noise
bench stays on Sparse and takes about two minutes per corner. The network
bench keeps Sparse as well, because its 32 AC points took four minutes with
KLU against six seconds with Sparse.

8  Not covered yet
==================

The following were not run for the op-amp: a Monte Carlo run, the crossing
study, a loop-gain stability bench at every gain and cap code, an overload
that drives the output above VREF on the extraction (it was run on the
schematic, Design review, section 7), and the restore loop that drives AUXP
and AUXN. The full-size pulse, the linearity and the overload runs of the vga are
given in VGA, section 8.

* ----------------------------------------------------------------------------
* divider.sp    TSPC divide-by-(nint + carry) counter
* ----------------------------------------------------------------------------

.subckt divider vdd vss ck rst nint3 nint2 nint1 nint0 carry div

* ----------------------------------------------------------------------------
* Release
* ----------------------------------------------------------------------------
* rst reaches no counting flop. One TSPC flop samples it on ck, and a gate
* passes a release on only while ck is low, after load_n has precharged, so
* that loaded cannot rise. Every flop below sees rs high at the release edge
* j, the first edge that samples rst low, and low from edge j+1. rs holds the
* count at {0, 0, 1, ~carry}, the load state plus two. The first div then
* rises nint + carry - 2 edges after j, the retimer takes it at edge
* j + nint + carry - 1, and every later cycle lasts nint + carry.
*
* Let rst pass the flop's sampling point d after reference edge k, edge j
* follow th*Tvco later (0 < th <= 1), and r be the residue of the cycle before
* the first. The first pa then falls d + tq + (th - 1/2 + r)*Tvco after its
* place in lock, edge k+1 less x, where tq is the retimer's clock to Q. That
* is within half a period either side for r = 0 and at most 1.5 periods late
* for any r. At N = 9.6 and 3.4 % fast the earliest first pa comes about
* 3.3 ns after edge k, 1.1 ns after the PFD release. One count less would
* leave 0.7 ns.
* sampling flop sized as a delay-cell flop
NPS1 as    rst   vdd  vdd pmos_rvt l=20n nfin=2
NPS2 xs    ck    as   vdd pmos_rvt l=20n nfin=2
NNS1 xs    rst   vss  vss nmos_rvt l=20n nfin=1
NPS3 ys    ck    vdd  vdd pmos_rvt l=20n nfin=1
NNS2 ys    xs    bs   vss nmos_rvt l=20n nfin=2
NNS3 bs    ck    vss  vss nmos_rvt l=20n nfin=2
NPS4 qs_n  ys    vdd  vdd pmos_rvt l=20n nfin=2
NNS4 qs_n  ck    cs   vss nmos_rvt l=20n nfin=2
NNS5 cs    ys    vss  vss nmos_rvt l=20n nfin=2
* 1-fin inverter: drives the gate and the keeper only
NPS5 qs    qs_n  vdd  vdd pmos_rvt l=20n nfin=1
NNS6 qs    qs_n  vss  vss nmos_rvt l=20n nfin=1
* 40 nm keeper: holds qs_n through ck low and resolves a late decision
* before the gate opens, while the 2-fin output stage overrides it
NPS6 qs_n  qs    vdd  vdd pmos_rvt l=40n nfin=1
NNS7 qs_n  qs    vss  vss nmos_rvt l=40n nfin=1
* release gate: rs_n rises only in ck low, falls at once on a new reset
NPR1 ar    qs    vdd  vdd pmos_rvt l=20n nfin=2  $ 2 fins: series pair settles early in ck low
NPR2 rs_n  ck    ar   vdd pmos_rvt l=20n nfin=2
NNR1 rs_n  qs    vss  vss nmos_rvt l=20n nfin=1  $ 1 fin: entering reset is not timed
NPR3 rs_n  rs    vdd  vdd pmos_rvt l=40n nfin=1  $ 40 nm keeper: holds rs_n high in ck high
* 2-fin inverter: rs drives about ten gates
NPR4 rs    rs_n  vdd  vdd pmos_rvt l=20n nfin=2
NNR2 rs    rs_n  vss  vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Count bit 0, toggles on every ck edge
* ----------------------------------------------------------------------------
* Each flop is a nine-device TSPC flop (stage-1 latch x, precharged node y,
* output) with an inverting output, so each count bit is held as q_n. Stage 1
* of bit 0 loads q0 = 1 at a terminal count or in reset when carry is low.
* With carry high, load pulls y0 low after the edge instead. y0 has no
* pull-up while ck is high, so neither load fights the evaluate path.
* 2-fin stage-1 PMOS: up to four in series against one 1-fin NMOS
NP01 a0    q0_n    vdd  vdd pmos_rvt l=20n nfin=2
NP07 r0    tc      a0   vdd pmos_rvt l=20n nfin=2
NP09 e0    rs      r0   vdd pmos_rvt l=20n nfin=2
NP08 e0    carry_n a0   vdd pmos_rvt l=20n nfin=2
NP02 x0    ck      e0   vdd pmos_rvt l=20n nfin=2
* 1-fin stage-1 NMOS: x0 has the whole ck-low half to settle
NN01 x0    q0_n    vss  vss nmos_rvt l=20n nfin=1
NN08 x0    tc      f0   vss nmos_rvt l=20n nfin=1
NN0C x0    rs      f0   vss nmos_rvt l=20n nfin=1
NN09 f0    carry_n vss  vss nmos_rvt l=20n nfin=1
* 1-fin precharge, 2-fin series evaluate
NP03 y0    ck      vdd  vdd pmos_rvt l=20n nfin=1
NN02 y0    x0      b0   vss nmos_rvt l=20n nfin=2
NN03 b0    ck      vss  vss nmos_rvt l=20n nfin=2
* 2-fin output stage drives bit 1's clock and the tc gate
NP04 q0_n  y0      vdd  vdd pmos_rvt l=20n nfin=2
NN04 q0_n  ck      c0   vss nmos_rvt l=20n nfin=2
NN05 c0    y0      vss  vss nmos_rvt l=20n nfin=2
* load q0 = 0, 1 fin each: y0 has no pull-up in ck high
NN06 y0    load    ld0  vss nmos_rvt l=20n nfin=1
NN07 ld0   carry   vss  vss nmos_rvt l=20n nfin=1
* 1-fin inverter: carry_n is static for nanoseconds
NP05 carry_n carry vdd  vdd pmos_rvt l=20n nfin=1
NN0B carry_n carry vss  vss nmos_rvt l=20n nfin=1

* ----------------------------------------------------------------------------
* Count bits 1 to 3, each toggles on the rising edge of the q_n below
* ----------------------------------------------------------------------------
* Same sizes as bit 0. load pulls y low only through the clocked half of
* stage 2, so it never fights the precharge. Bit 1's clock (q0_n = carry) ends
* the load low when carry is low, so its output is also pulled up directly.
* In reset bit 1 is set instead: its clear is cut, q1_n is pulled low, and
* with its clock high x1 is pulled low and y1 high so that the output stage
* agrees. Bit 2's clock q1_n is then low, so bit 2 gets a direct pull-up too.
NP11 a1    q1_n vdd  vdd pmos_rvt l=20n nfin=2
NP12 x1    q0_n a1   vdd pmos_rvt l=20n nfin=2
NN11 x1    q1_n vss  vss nmos_rvt l=20n nfin=1
NP13 y1    q0_n vdd  vdd pmos_rvt l=20n nfin=1
NN12 y1    x1   b1   vss nmos_rvt l=20n nfin=2
NN13 b1    q0_n vss  vss nmos_rvt l=20n nfin=2
NP14 q1_n  y1   vdd  vdd pmos_rvt l=20n nfin=2
NN14 q1_n  q0_n c1   vss nmos_rvt l=20n nfin=2
NN15 c1    y1   vss  vss nmos_rvt l=20n nfin=2
NN16 y1    load m1   vss nmos_rvt l=20n nfin=2   $ 2 fins: three in series with NN13
NN17 m1    rs_n b1   vss nmos_rvt l=20n nfin=2
NP15 q1_n  load_n p1 vdd pmos_rvt l=20n nfin=1   $ 1 fin: output floats while clock low
NP16 p1    rs   vdd  vdd pmos_rvt l=20n nfin=1
NN18 q1_n  rs   vss  vss nmos_rvt l=20n nfin=1   $ 1 fin: reset only
NN19 x1    rs   b1   vss nmos_rvt l=20n nfin=1   $ 1 fin: reset only, through the clocked NN13
NP17 y1    rs_n vdd  vdd pmos_rvt l=20n nfin=1   $ 1 fin: reset only

NP21 a2    q2_n vdd  vdd pmos_rvt l=20n nfin=2
NP22 x2    q1_n a2   vdd pmos_rvt l=20n nfin=2
NN21 x2    q2_n vss  vss nmos_rvt l=20n nfin=1
NP23 y2    q1_n vdd  vdd pmos_rvt l=20n nfin=1
NN22 y2    x2   b2   vss nmos_rvt l=20n nfin=2
NN23 b2    q1_n vss  vss nmos_rvt l=20n nfin=2
NP24 q2_n  y2   vdd  vdd pmos_rvt l=20n nfin=2
NN24 q2_n  q1_n c2   vss nmos_rvt l=20n nfin=2
NN25 c2    y2   vss  vss nmos_rvt l=20n nfin=2
NN26 y2    load b2   vss nmos_rvt l=20n nfin=1   $ 1 fin: series with the clocked NN23
NP25 q2_n  load_n vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin: clock low in reset

NP31 a3    q3_n vdd  vdd pmos_rvt l=20n nfin=2
NP32 x3    q2_n a3   vdd pmos_rvt l=20n nfin=2
NN31 x3    q3_n vss  vss nmos_rvt l=20n nfin=1
NP33 y3    q2_n vdd  vdd pmos_rvt l=20n nfin=1
NN32 y3    x3   b3   vss nmos_rvt l=20n nfin=2
NN33 b3    q2_n vss  vss nmos_rvt l=20n nfin=2
NP34 q3_n  y3   vdd  vdd pmos_rvt l=20n nfin=2
NN34 q3_n  q2_n c3   vss nmos_rvt l=20n nfin=2
NN35 c3    y3   vss  vss nmos_rvt l=20n nfin=2
NN36 y3    load b3   vss nmos_rvt l=20n nfin=1   $ 1 fin: series with the clocked NN33

* ----------------------------------------------------------------------------
* Terminal count flop
* ----------------------------------------------------------------------------
* Stage 1 is tc = q3 & (q2 | ~nint2) & (q1 | ~nint1) & (q0 | ~nint0), true at
* the first state that covers every set bit of nint. Counting up from the
* load, no ripple state covers nint early. nint3 is high for every legal nint
* (9 to 15) and is not decoded. nint sits next to tc in each branch, so a low
* nint bit isolates its branch node.
* 1-fin NMOS: tc may fall through the whole ck-high half
NNT1 tc    q3_n  vss vss nmos_rvt l=20n nfin=1
NNT2 tc    nint2 g2  vss nmos_rvt l=20n nfin=1
NNT3 g2    q2_n  vss vss nmos_rvt l=20n nfin=1
NNT4 tc    nint1 g1  vss nmos_rvt l=20n nfin=1
NNT5 g1    q1_n  vss vss nmos_rvt l=20n nfin=1
NNT6 tc    nint0 g0  vss nmos_rvt l=20n nfin=1
NNT7 g0    q0_n  vss vss nmos_rvt l=20n nfin=1
* 2-fin PMOS: five in series must raise tc within the ck-low half
NPT1 h3    q3_n  vdd vdd pmos_rvt l=20n nfin=2
NPT2 h2    q2_n  h3  vdd pmos_rvt l=20n nfin=2
NPT3 h2    nint2 h3  vdd pmos_rvt l=20n nfin=2
NPT4 h1    q1_n  h2  vdd pmos_rvt l=20n nfin=2
NPT5 h1    nint1 h2  vdd pmos_rvt l=20n nfin=2
NPT6 h0    q0_n  h1  vdd pmos_rvt l=20n nfin=2
NPT7 h0    nint0 h1  vdd pmos_rvt l=20n nfin=2
* clocked device next to tc, so the stack cannot share charge onto it in ck high
NPT8 tc    ck    h0  vdd pmos_rvt l=20n nfin=2

* load_n is low for the ck-high half after a terminal count and pulls the
* count to {0, 0, 0, ~carry}, so the next cycle runs from ~carry up to nint,
* nint + carry states. The pulse ends at the ck fall, well before the next
* edge, so no toggle races its release. rs discharges load_n on every ck
* high, and holds loaded low so that div stays low and no stray pulse follows
* the release.
NPT9 load_n ck   vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin: precharge has the ck-low half
NNT8 load_n tc   bt  vss nmos_rvt l=20n nfin=2   $ 2 fins: falls before the load can cut tc
NNT9 load_n rs   bt  vss nmos_rvt l=20n nfin=1   $ 1 fin: reset only
NNTA bt    ck    vss vss nmos_rvt l=20n nfin=2   $ 2 fins: series with NNT8
NPTR lr    rs    vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins: series with NPTA
NPTA loaded load_n lr vdd pmos_rvt l=20n nfin=2  $ 2 fins: drives the output flop's stage 1
NNTB loaded ck   ct  vss nmos_rvt l=20n nfin=2   $ 2 fins: series pair as NPTA
NNTC ct    load_n vss vss nmos_rvt l=20n nfin=2
NNTR loaded rs   vss vss nmos_rvt l=20n nfin=1   $ 1 fin: reset only

* 2-fin inverter: load drives seven 1-fin gates within a few ps
NPTB load  load_n vdd vdd pmos_rvt l=20n nfin=2
NNTD load  load_n vss vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Output flop, div = tc | loaded one cycle later
* ----------------------------------------------------------------------------
* Stage 1 is NOR(tc, loaded), stages 2 and 3 and the inverter match one flop
* of the delay cell so that dly trails div by exactly two cycles.
NPD1 ad1   tc     vdd vdd pmos_rvt l=20n nfin=2  $ 2 fins: three PMOS in series
NPD2 ad2   loaded ad1 vdd pmos_rvt l=20n nfin=2
NPD3 xd    ck     ad2 vdd pmos_rvt l=20n nfin=2
NND1 xd    tc     vss vss nmos_rvt l=20n nfin=1  $ 1 fin: parallel pair
NND2 xd    loaded vss vss nmos_rvt l=20n nfin=1
* stages 2 and 3 sized as bit 0
NPD4 yd    ck     vdd vdd pmos_rvt l=20n nfin=1
NND3 yd    xd     bd  vss nmos_rvt l=20n nfin=2
NND4 bd    ck     vss vss nmos_rvt l=20n nfin=2
NPD5 div_n yd     vdd vdd pmos_rvt l=20n nfin=2
NND5 div_n ck     cd  vss nmos_rvt l=20n nfin=2
NND6 cd    yd     vss vss nmos_rvt l=20n nfin=2
* 2-fin inverter drives the delay cell and two mux inputs
NPD6 div   div_n  vdd vdd pmos_rvt l=20n nfin=2
NND7 div   div_n  vss vss nmos_rvt l=20n nfin=2

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cwck     ck     vss {cwire}
Cwrst    rst    vss {cwire}
Cwnint3  nint3  vss {cwire}
Cwnint2  nint2  vss {cwire}
Cwnint1  nint1  vss {cwire}
Cwnint0  nint0  vss {cwire}
Cwcarry  carry  vss {cwire}
Cwdiv    div    vss {cwire}
Cwas     as     vss {cwire}
Cwxs     xs     vss {cwire}
Cwys     ys     vss {cwire}
Cwbs     bs     vss {cwire}
Cwcs     cs     vss {cwire}
Cwqs_n   qs_n   vss {cwire}
Cwqs     qs     vss {cwire}
Cwar     ar     vss {cwire}
Cwrs_n   rs_n   vss {cwire}
Cwrs     rs     vss {cwire}
Cwr0     r0     vss {cwire}
Cwm1     m1     vss {cwire}
Cwp1     p1     vss {cwire}
Cwa0     a0     vss {cwire}
Cwx0     x0     vss {cwire}
Cwy0     y0     vss {cwire}
Cwb0     b0     vss {cwire}
Cwc0     c0     vss {cwire}
Cwq0_n   q0_n   vss {cwire}
Cwe0      e0      vss {cwire}
Cwf0      f0      vss {cwire}
Cwld0     ld0     vss {cwire}
Cwcarry_n carry_n vss {cwire}
Cwa1     a1     vss {cwire}
Cwx1     x1     vss {cwire}
Cwy1     y1     vss {cwire}
Cwb1     b1     vss {cwire}
Cwc1     c1     vss {cwire}
Cwq1_n   q1_n   vss {cwire}
Cwa2     a2     vss {cwire}
Cwx2     x2     vss {cwire}
Cwy2     y2     vss {cwire}
Cwb2     b2     vss {cwire}
Cwc2     c2     vss {cwire}
Cwq2_n   q2_n   vss {cwire}
Cwa3     a3     vss {cwire}
Cwx3     x3     vss {cwire}
Cwy3     y3     vss {cwire}
Cwb3     b3     vss {cwire}
Cwc3     c3     vss {cwire}
Cwq3_n   q3_n   vss {cwire}
Cwtc     tc     vss {cwire}
Cwg2     g2     vss {cwire}
Cwg1     g1     vss {cwire}
Cwg0     g0     vss {cwire}
Cwh3     h3     vss {cwire}
Cwh2     h2     vss {cwire}
Cwh1     h1     vss {cwire}
Cwh0     h0     vss {cwire}
Cwload_n load_n vss {cwire}
Cwbt     bt     vss {cwire}
Cwloaded loaded vss {cwire}
Cwct     ct     vss {cwire}
Cwlr     lr     vss {cwire}
Cwload   load   vss {cwire}
Cwad1    ad1    vss {cwire}
Cwad2    ad2    vss {cwire}
Cwxd     xd     vss {cwire}
Cwyd     yd     vss {cwire}
Cwbd     bd     vss {cwire}
Cwcd     cd     vss {cwire}
Cwdiv_n  div_n  vss {cwire}

.ends divider

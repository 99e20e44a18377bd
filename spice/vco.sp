* ----------------------------------------------------------------------------
* vco.sp    three-stage ring oscillator with a graded band bank
* ----------------------------------------------------------------------------

* Every band capacitor returns to vdd through a PMOS switch, so a low bit
* adds capacitance and the frequency rises with the code. A pair capacitor
* hangs off the switch node of one bit through a switch on a second bit and
* counts only while both bits are low. The pairs grade the bank: with plain
* binary weights the step would grow fivefold from band 0 to band 63. The
* values were fitted to the simulated ring at 0.35 V, typical corner.

* An off switch leaves its node floating on the ring swing. Its level is set
* by leakage and takes tens of cycles to settle, which moves the frequency
* by a few tenths of a percent after a band change.

.subckt vco vdd vss en vctrl band5 band4 band3 band2 band1 band0 osc

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* NAND stage: en low holds n0 high, n1 low and osc high with no current
NP0    n0  osc vdd vdd    pmos_slvt l=40n nfin=260   $ 260 fins: 3 mW, nearly the same in every band
NPE    n0  en  vdd vdd    pmos_slvt l=40n nfin=2     $ 2 fins: only holds n0 while en is low
NN0    n0  osc s0  vss    nmos_slvt l=40n nfin=260   $ as NP0
NNE    s0  en  vs  vss    nmos_slvt l=40n nfin=520   $ 520 fins: twice NN0, keeps the gated stage near the others

NP1    n1  n0  vdd vdd    pmos_slvt l=40n nfin=260   $ as NP0
NN1    n1  n0  vs  vss    nmos_slvt l=40n nfin=260   $ as NP0
NP2    osc n1  vdd vdd    pmos_slvt l=40n nfin=260   $ as NP0
NN2    osc n1  vs  vss    nmos_slvt l=40n nfin=260   $ as NP0

* Top band load
CF0    n0 vss             {250.5f*cfac}
CF1    n1 vss             {256.2f*cfac}
CF2    osc vss            {256.2f*cfac}

* ----------------------------------------------------------------------------
* Starved ground
* ----------------------------------------------------------------------------

* The three legs share one virtual ground under the NMOS side. The fixed leg
* sets the light starving, the low-threshold leg tunes the lower half of the
* window and the high-threshold (sram) leg the upper half. With one leg the
* gain varied threefold across the window; with three it stays within 27 to
* 33 %/V over the inner window in every band and corner.
NFF    vs  en    vss vss  nmos_rvt l=40n nfin=360    $ 360 fins: sets Kvco/f near 30 %/V
NFV    vs  vctrl vss vss  nmos_slvt l=40n nfin=250   $ 250 fins: gain over 0.2 to 0.35 V
NFH    vs  vctrl vss vss  nmos_sram l=40n nfin=450   $ 450 fins: gain over 0.35 to 0.5 V
Cvs    vs  vss            {2p*cfac}                  $ holds vs within 20 mV over a cycle

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------

* Node n0
C0_5     n0 y0_5          {501.9f*cfac}
C0_53    n0 z0_53         {344.3f*cfac}
C0_54    n0 z0_54         {268.1f*cfac}
C0_4     n0 y0_4          {197.0f*cfac}
C0_42    n0 z0_42         {69.1f*cfac}
C0_1     n0 y0_1          {69.8f*cfac}
C0_0     n0 y0_0          {33.1f*cfac}
NS0_5    y0_5 band5 vdd vdd     pmos_slvt l=20n nfin=920   $ 920 fins: 8 ps with its capacitors
NS0_53   z0_53 band3 y0_5 vdd   pmos_slvt l=20n nfin=569   $ 569 fins: 8 ps with its capacitor, two switches in series
NS0_54   z0_54 band4 y0_5 vdd   pmos_slvt l=20n nfin=443   $ 443 fins: 8 ps with its capacitor, two switches in series
NS0_4    y0_4 band4 vdd vdd     pmos_slvt l=20n nfin=220   $ 220 fins: 8 ps with its capacitors
NS0_42   z0_42 band2 y0_4 vdd   pmos_slvt l=20n nfin=114   $ 114 fins: 8 ps with its capacitor, two switches in series
NS0_1    y0_1 band1 vdd vdd     pmos_slvt l=20n nfin=58    $ 58 fins: 8 ps with its capacitors
NS0_0    y0_0 band0 vdd vdd     pmos_slvt l=20n nfin=28    $ 28 fins: 8 ps with its capacitors

* Node n1
C1_5     n1 y1_5          {501.9f*cfac}
C1_50    n1 z1_50         {47.8f*cfac}
C1_51    n1 z1_51         {98.0f*cfac}
C1_54    n1 z1_54         {268.1f*cfac}
C1_4     n1 y1_4          {197.0f*cfac}
C1_43    n1 z1_43         {139.6f*cfac}
C1_2     n1 y1_2          {157.0f*cfac}
NS1_5    y1_5 band5 vdd vdd     pmos_slvt l=20n nfin=756   $ 756 fins: 8 ps with its capacitors
NS1_50   z1_50 band0 y1_5 vdd   pmos_slvt l=20n nfin=79    $ 79 fins: 8 ps with its capacitor, two switches in series
NS1_51   z1_51 band1 y1_5 vdd   pmos_slvt l=20n nfin=162   $ 162 fins: 8 ps with its capacitor, two switches in series
NS1_54   z1_54 band4 y1_5 vdd   pmos_slvt l=20n nfin=443   $ 443 fins: 8 ps with its capacitor, two switches in series
NS1_4    y1_4 band4 vdd vdd     pmos_slvt l=20n nfin=278   $ 278 fins: 8 ps with its capacitors
NS1_43   z1_43 band3 y1_4 vdd   pmos_slvt l=20n nfin=231   $ 231 fins: 8 ps with its capacitor, two switches in series
NS1_2    y1_2 band2 vdd vdd     pmos_slvt l=20n nfin=130   $ 130 fins: 8 ps with its capacitors

* Node osc
C2_5     osc y2_5         {501.9f*cfac}
C2_52    osc z2_52        {178.4f*cfac}
C2_54    osc z2_54        {268.1f*cfac}
C2_4     osc y2_4         {197.0f*cfac}
C2_40    osc z2_40        {20.0f*cfac}
C2_41    osc z2_41        {39.1f*cfac}
C2_3     osc y2_3         {338.9f*cfac}
NS2_5    y2_5 band5 vdd vdd     pmos_slvt l=20n nfin=783   $ 783 fins: 8 ps with its capacitors
NS2_52   z2_52 band2 y2_5 vdd   pmos_slvt l=20n nfin=295   $ 295 fins: 8 ps with its capacitor, two switches in series
NS2_54   z2_54 band4 y2_5 vdd   pmos_slvt l=20n nfin=443   $ 443 fins: 8 ps with its capacitor, two switches in series
NS2_4    y2_4 band4 vdd vdd     pmos_slvt l=20n nfin=212   $ 212 fins: 8 ps with its capacitors
NS2_40   z2_40 band0 y2_4 vdd   pmos_slvt l=20n nfin=33    $ 33 fins: 8 ps with its capacitor, two switches in series
NS2_41   z2_41 band1 y2_4 vdd   pmos_slvt l=20n nfin=65    $ 65 fins: 8 ps with its capacitor, two switches in series
NS2_3    y2_3 band3 vdd vdd     pmos_slvt l=20n nfin=280   $ 280 fins: 8 ps with its capacitors

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwn0       n0 vss     {cwire}
Cwn1       n1 vss     {cwire}
Cwosc      osc vss    {cwire}
Cws0       s0 vss     {cwire}
Cwvs       vs vss     {cwire}
Cwen       en vss     {cwire}
Cwvctrl    vctrl vss  {cwire}
Cwband5    band5 vss  {cwire}
Cwband4    band4 vss  {cwire}
Cwband3    band3 vss  {cwire}
Cwband2    band2 vss  {cwire}
Cwband1    band1 vss  {cwire}
Cwband0    band0 vss  {cwire}
Cwy0_0     y0_0 vss   {cwire}
Cwy0_1     y0_1 vss   {cwire}
Cwy0_4     y0_4 vss   {cwire}
Cwy0_5     y0_5 vss   {cwire}
Cwz0_42    z0_42 vss  {cwire}
Cwz0_53    z0_53 vss  {cwire}
Cwz0_54    z0_54 vss  {cwire}
Cwy1_2     y1_2 vss   {cwire}
Cwy1_4     y1_4 vss   {cwire}
Cwy1_5     y1_5 vss   {cwire}
Cwz1_43    z1_43 vss  {cwire}
Cwz1_50    z1_50 vss  {cwire}
Cwz1_51    z1_51 vss  {cwire}
Cwz1_54    z1_54 vss  {cwire}
Cwy2_3     y2_3 vss   {cwire}
Cwy2_4     y2_4 vss   {cwire}
Cwy2_5     y2_5 vss   {cwire}
Cwz2_40    z2_40 vss  {cwire}
Cwz2_41    z2_41 vss  {cwire}
Cwz2_52    z2_52 vss  {cwire}
Cwz2_54    z2_54 vss  {cwire}

.ends vco

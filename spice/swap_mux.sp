* ----------------------------------------------------------------------------
* swap_mux.sp    matched AND-OR mux pair ahead of the retimer
* ----------------------------------------------------------------------------

* da = div.swap_n + dly.swap and db = dly.swap_n + div.swap, each an AOI22
* and an inverter. Both muxes place their selected input in the same position
* of the stack, so their delays match in either swap state. With div and dly
* low every pull-down is open, so swap can change without an edge at da or db.

.subckt swap_mux vdd vss div dly swap da db

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------

Nps  swap_n swap vdd vdd pmos_rvt l=20n nfin=1    $ 1 fin: swap is static in the window
Nns  swap_n swap vss vss nmos_rvt l=20n nfin=1    $ 1 fin: swap is static in the window

* ----------------------------------------------------------------------------
* Mux a: da = div when swap is low
* ----------------------------------------------------------------------------

Npa1 ua   div    vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: series pair pulls da_n up
Npa2 ua   swap_n vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: as Npa1
Npa3 da_n dly    ua  vdd pmos_rvt l=20n nfin=2     $ 2 fins: as Npa1
Npa4 da_n swap   ua  vdd pmos_rvt l=20n nfin=2     $ 2 fins: as Npa1
Nna1 da_n div    ma1 vss nmos_rvt l=20n nfin=2     $ 2 fins: series pair pulls da_n down
Nna2 ma1  swap_n vss vss nmos_rvt l=20n nfin=2     $ 2 fins: as Nna1
Nna3 da_n dly    ma2 vss nmos_rvt l=20n nfin=2     $ 2 fins: as Nna1
Nna4 ma2  swap   vss vss nmos_rvt l=20n nfin=2     $ 2 fins: as Nna1
Npa5 da   da_n   vdd vdd pmos_rvt l=20n nfin=2     $ 2 fins: drives one retimer input
Nna5 da   da_n   vss vss nmos_rvt l=20n nfin=2     $ 2 fins: matched to Npa5

* ----------------------------------------------------------------------------
* Mux b: db = dly when swap is low, a copy of mux a
* ----------------------------------------------------------------------------

Npb1 ub   dly    vdd vdd pmos_rvt l=20n nfin=2     $ as Npa1
Npb2 ub   swap_n vdd vdd pmos_rvt l=20n nfin=2     $ as Npa2
Npb3 db_n div    ub  vdd pmos_rvt l=20n nfin=2     $ as Npa3
Npb4 db_n swap   ub  vdd pmos_rvt l=20n nfin=2     $ as Npa4
Nnb1 db_n dly    mb1 vss nmos_rvt l=20n nfin=2     $ as Nna1
Nnb2 mb1  swap_n vss vss nmos_rvt l=20n nfin=2     $ as Nna2
Nnb3 db_n div    mb2 vss nmos_rvt l=20n nfin=2     $ as Nna3
Nnb4 mb2  swap   vss vss nmos_rvt l=20n nfin=2     $ as Nna4
Npb5 db   db_n   vdd vdd pmos_rvt l=20n nfin=2     $ as Npa5
Nnb5 db   db_n   vss vss nmos_rvt l=20n nfin=2     $ as Nna5

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwdiv    div    vss {cwire}
Cwdly    dly    vss {cwire}
Cwswap   swap   vss {cwire}
Cwswap_n swap_n vss {cwire}
Cwua     ua     vss {cwire}
Cwma1    ma1    vss {cwire}
Cwma2    ma2    vss {cwire}
Cwda_n   da_n   vss {cwire}
Cwda     da     vss {cwire}
Cwub     ub     vss {cwire}
Cwmb1    mb1    vss {cwire}
Cwmb2    mb2    vss {cwire}
Cwdb_n   db_n   vss {cwire}
Cwdb     db     vss {cwire}

.ends swap_mux

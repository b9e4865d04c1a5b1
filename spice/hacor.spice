* ---------------------------------------------------------------------------
* hacor.spice   Hacor top level
* ---------------------------------------------------------------------------
* Hand-written. The leaf cells come from their xschem schematics and the
* synthesised test register; the wire loads between blocks are estimates.

.subckt hacor in out atest pd tck tdi tle vddh vddl vss

* test register and supply detector, VDDL domain
xtest    tck tdi tle pd por_n en_l enb_l iref_l irefb_l iq_l iqb_l g5_l g5b_l vddl vss hacor_test
xdet     vddl vddh vss lost por_n hacor_det

* level shifters
xls_en   en_l enb_l en enb lost vddh vss hacor_ls
xls_iref iref_l irefb_l sel_iref sel_irefb lost vddh vss hacor_ls
xls_iq   iq_l iqb_l sel_iq sel_iqb lost vddh vss hacor_ls
xls_g5   g5_l g5b_l g5 g5b lost vddh vss hacor_ls

* amplifier
xbias    vddh vss en enb vbp vbpc vbn vbnc iref10 hacor_bias
xbg      vddh vss en enb vbg hacor_bg
xcore    in fb out vbp vbpc vbn vbnc en enb g5 fb3 vbg iq100 vddh vss hacor_core
xfb      out fb fb3 vss g5 g5b hacor_fb

* test switches
xtsw     iref10 iq100 atest sel_iref sel_irefb sel_iq sel_iqb vss hacor_tsw

* estimated wire loads
cw_vbp    vbp    vss 30f
cw_vbpc   vbpc   vss 30f
cw_vbn    vbn    vss 30f
cw_vbnc   vbnc   vss 30f
cw_en     en     vss 40f
cw_enb    enb    vss 40f
cw_g5     g5     vss 40f
cw_g5b    g5b    vss 40f
cw_fb     fb     vss 20f
cw_fb3    fb3    vss 20f
cw_vbg    vbg    vss 30f
cw_out    out    vss 100f
cw_iref10 iref10 vss 30f
cw_iq100  iq100  vss 30f
cw_atest  atest  vss 50f

.ends hacor

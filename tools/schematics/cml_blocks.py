from draw_cml import Cell

# sizes (um); edited while tuning
P = dict(
    tail_w=12, tail_l=0.26, tail_ng=6,
    ck_w=5, d_w=4, h_w=4, sw_w=6, ser_w=8,
    rl_l=4.4,
    ref_w=3, ref_l=0.26, rbias_l=22.3,
    cb_tail_w=24, cb_tail_ng=12, cb_w=5, pa_w=3, cb_rl_l=2.26, cb_rs_l=0.7,
    oc_w=3,
)


def ngs(w):
    return 2 if w >= 5 else 1


def latch(c, tag, d, db, ck, q, qb, ckb, qnote):
    t, tr, hd = "t_" + tag, "tr_" + tag, "hd_" + tag
    c.nmos("MT_" + tag, t, "nbias", "vss", P["tail_w"], P["tail_l"], P["tail_ng"], "4x MREF: 180 uA")
    c.nmos("MC_" + tag, tr, ck, t, P["ck_w"], ng=ngs(P["ck_w"]), note="5u: keeps the tail node near 0.25 V at slow")
    c.nmos("MCB_" + tag, hd, ckb, t, P["ck_w"], ng=ngs(P["ck_w"]), note="matches MC_" + tag)
    c.nmos("MD_" + tag, qb, d, tr, P["d_w"], note="input pair, sized with the hold pair")
    c.nmos("MDB_" + tag, q, db, tr, P["d_w"], note="matches MD_" + tag)
    c.nmos("MH_" + tag, qb, q, hd, P["h_w"], note="hold pair, regenerates within a quarter period at slow")
    c.nmos("MHB_" + tag, q, qb, hd, P["h_w"], note="matches MH_" + tag)
    c.rppd("RL_%s_P" % tag, "vdd", q, 0.5, P["rl_l"], "2.4 kohm: 0.35 to 0.4 V swing")
    c.rppd("RL_%s_N" % tag, "vdd", qb, 0.5, P["rl_l"], "matches RL_%s_P" % tag)
    c.wire("cw_" + q, q, qnote[0], qnote[1])
    c.wire("cw_" + qb, qb, qnote[0], qnote[1])


def divider():
    c = Cell("divider", [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
                         ("nsel[1]", "in"), ("nsel[0]", "in"), ("en", "in"), ("rst", "in"), ("div", "out")])

    c.section("BIAS AND SELECT")
    c.pmos("MENI_P", "enb", "en", "vdd", 0.5, note="static inverter, small")
    c.nmos("MENI_N", "enb", "en", "vss", 0.3, note="static inverter, small")
    c.pmos("MSW", "rtop", "enb", "vdd", 2, note="bias switch, 60 mV drop at 55 uA")
    c.rppd("RBIAS", "rtop", "nbias", 0.5, P["rbias_l"], "11.6 kohm: 55 uA, rppd like the loads so the swing tracks")
    c.nmos("MREF", "nbias", "nbias", "vss", P["ref_w"], P["ref_l"], note="3u/0.26u: low Vdsat for the tails")
    c.nmos("MOFF", "nbias", "enb", "vss", 0.5, note="grounds nbias when disabled")
    c.wire("cw_nbias", "nbias", "8f", "80 um along nine tails")
    c.pmos("MSA_P", "sel_a", "nsel[1]", "vdd", 0.5, note="static select logic, small")
    c.nmos("MSA_N", "sel_a", "nsel[1]", "vss", 0.3, note="static select logic, small")
    c.pmos("MNOR_P1", "nor_n", "nsel[0]", "vdd", 1, note="series pmos, 2x")
    c.pmos("MNOR_P2", "sel_bb", "nsel[1]", "nor_n", 1, note="series pmos, 2x")
    c.nmos("MNOR_N1", "sel_bb", "nsel[0]", "vss", 0.3, note="static, small")
    c.nmos("MNOR_N2", "sel_bb", "nsel[1]", "vss", 0.3, note="static, small")
    c.pmos("MSB_P", "sel_b", "sel_bb", "vdd", 0.5, note="static, small")
    c.nmos("MSB_N", "sel_b", "sel_bb", "vss", 0.3, note="static, small")

    c.section("CLOCK BUFFER")
    c.nmos("MT_PA", "t_pa", "nbias", "vss", P["tail_w"], P["tail_l"], P["tail_ng"], "4x MREF: 190 uA")
    c.nmos("MI_P", "pan", "inp", "t_pa", P["pa_w"], note="3u: about 6 fF on each ring output")
    c.nmos("MI_N", "pap", "inn", "t_pa", P["pa_w"], note="matches MI_P")
    c.rppd("RL_PA_P", "vdd", "pap", 0.5, P["rl_l"], "2.4 kohm: gain 3 sharpens slow ring edges")
    c.rppd("RL_PA_N", "vdd", "pan", 0.5, P["rl_l"], "matches RL_PA_P")
    c.nmos("MT_CB", "t_cb", "nbias", "vss", P["cb_tail_w"], P["tail_l"], P["cb_tail_ng"], "8x MREF: 380 uA for six clock pairs")
    c.nmos("MK_P", "ckb", "pap", "t_cb", P["cb_w"], ng=2, note="steers 380 uA on the 0.45 V preamp swing")
    c.nmos("MK_N", "ck", "pan", "t_cb", P["cb_w"], ng=2, note="matches MK_P")
    c.rppd("RL_CB_P", "ctop", "ck", 0.5, P["cb_rl_l"], "1.3 kohm: 0.48 V clock swing")
    c.rppd("RL_CB_N", "ctop", "ckb", 0.5, P["cb_rl_l"], "matches RL_CB_P")
    c.rppd("RS_CB", "vdd", "ctop", 0.5, P["cb_rs_l"], "500 ohm: clock high 0.2 V below vdd")
    c.wire("cw_ck", "ck", "6f", "60 um to six latches")
    c.wire("cw_ckb", "ckb", "6f", "60 um to six latches")
    c.wire("cw_pap", "pap", "1f", "10 um")
    c.wire("cw_pan", "pan", "1f", "10 um")
    c.wire("cw_inp", "inp", "1f", "10 um")
    c.wire("cw_inn", "inn", "1f", "10 um")

    c.section("FLIP-FLOP 0 MASTER")
    c.nmos("MT_m0", "t_m0", "nbias", "vss", P["tail_w"], P["tail_l"], P["tail_ng"], "4x MREF: 180 uA")
    c.nmos("MC_m0", "tr_m0", "ckb", "t_m0", P["ck_w"], ng=2, note="tracks while ck is low")
    c.nmos("MCB_m0", "hd_m0", "ck", "t_m0", P["ck_w"], ng=2, note="matches MC_m0")
    c.nmos("MA_m0", "m0", "q1", "sa_m0", P["d_w"], note="q1 term, used for N = 4, 5")
    c.nmos("SA_m0", "sa_m0", "sel_a", "tr_m0", P["sw_w"], ng=2, note="static select switch, 1.5x the input device")
    c.nmos("MB_m0", "m0", "q2", "sb_m0", P["d_w"], note="q2 term, used for N = 5, 6")
    c.nmos("SB_m0", "sb_m0", "sel_b", "tr_m0", P["sw_w"], ng=2, note="static select switch, 1.5x the input device")
    c.nmos("MAB_m0", "m0b", "q1b", "mid_m0", P["ser_w"], ng=2, note="8u, so the series side keeps tr_m0 up at slow")
    c.nmos("SAB_m0", "m0b", "nsel[1]", "mid_m0", P["sw_w"], ng=2, note="shorts MAB_m0 when q1 is unused")
    c.nmos("MBB_m0", "mid_m0", "q2b", "tr_m0", P["ser_w"], ng=2, note="matches MAB_m0")
    c.nmos("SBB_m0", "mid_m0", "sel_bb", "tr_m0", P["sw_w"], ng=2, note="shorts MBB_m0 when q2 is unused")
    c.nmos("MH_m0", "m0b", "m0", "hd_m0", P["h_w"], note="hold pair, regenerates within a quarter period at slow")
    c.nmos("MHB_m0", "m0", "m0b", "hd_m0", P["h_w"], note="matches MH_m0")
    c.nmos("MRST_m0", "m0", "rst", "vss", 1, note="sinks more than the tail, so m0 reads 0")
    c.rppd("RL_m0_P", "vdd", "m0", 0.5, P["rl_l"], "2.4 kohm: 0.35 to 0.4 V swing")
    c.rppd("RL_m0_N", "vdd", "m0b", 0.5, P["rl_l"], "matches RL_m0_P")
    c.wire("cw_m0", "m0", "1f", "10 um")
    c.wire("cw_m0b", "m0b", "1f", "10 um")

    c.section("FLIP-FLOP 0 SLAVE")
    latch(c, "s0", "m0", "m0b", "ck", "q0", "q0b", "ckb", ("2f", "20 um to FF1 and the converter"))
    c.section("FLIP-FLOP 1")
    latch(c, "m1", "q0", "q0b", "ckb", "m1", "m1b", "ck", ("1f", "10 um"))
    latch(c, "s1", "m1", "m1b", "ck", "q1", "q1b", "ckb", ("3f", "30 um to FF2 and back to FF0"))
    c.section("FLIP-FLOP 2")
    latch(c, "m2", "q1", "q1b", "ckb", "m2", "m2b", "ck", ("1f", "10 um"))
    latch(c, "s2", "m2", "m2b", "ck", "q2", "q2b", "ckb", ("3f", "30 um back to FF0"))

    c.section("OUTPUT CONVERTER")
    c.nmos("MT_OC", "t_oc", "nbias", "vss", P["oc_w"], P["tail_l"], 1, "1x MREF: 55 uA")
    c.nmos("MO_P", "x1", "q0", "t_oc", 1, note="output runs at fin/N, small pair")
    c.nmos("MO_N", "x2", "q0b", "t_oc", 1, note="matches MO_P")
    c.pmos("MOL_P", "x1", "x1", "vdd", 1, note="diode load")
    c.pmos("MOL_N", "x2", "x2", "vdd", 1, note="diode load")
    c.pmos("MOM_P", "z1", "x1", "vdd", 1, note="copies the x1 current")
    c.nmos("MOM_N", "z1", "z1", "vss", 0.5, note="diode, folds it to the pull-down")
    c.pmos("MOU", "xo", "x2", "vdd", 1, note="1:1 pull-up, rail to rail")
    c.nmos("MOD", "xo", "z1", "vss", 0.5, note="1:1 pull-down")
    c.pmos("MOX", "xo", "en", "vdd", 0.5, note="holds xo high, so div low, when disabled")
    c.pmos("MV1_P", "d1", "xo", "vdd", 1, note="fan-out 2 chain")
    c.nmos("MV1_N", "d1", "xo", "vss", 0.5, note="fan-out 2 chain")
    c.pmos("MV2_P", "d2", "d1", "vdd", 2, note="fan-out 2 chain")
    c.nmos("MV2_N", "d2", "d1", "vss", 1, note="fan-out 2 chain")
    c.pmos("MV3_P", "div", "d2", "vdd", 4, note="drives the PFD flip-flop and 20 um")
    c.nmos("MV3_N", "div", "d2", "vss", 2, note="drives the PFD flip-flop and 20 um")
    c.wire("cw_div", "div", "2f", "20 um to the PFD")
    return c


Q = dict(
    tail_w=6, tail_ng=3, ref_w=1, rbias_l=46,
    pa_rl=4.8, in_w=4, dio_w=6, pm_w=6, nm_w=3, nd_w=3.4, ml=0.26,
    inv1_p=2, inv1_n=1, x_p=2, x_n=1, inv2_p=2, inv2_n=1,
    nand_p=5, nand_n=4, drv_p=18, drv_n=8,
)


def inverter(c, name, a, y, wp, wn, pnote, nnote, ngp=1, ngn=1):
    c.pmos(name + "_P", y, a, "vdd", wp, ng=ngp, note=pnote)
    c.nmos(name + "_N", y, a, "vss", wn, ng=ngn, note=nnote)


def outbuf():
    c = Cell("outbuf", [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
                        ("en", "in"), ("clk_out", "out")])

    c.section("POWER ENABLE")
    c.pmos("MPE_P1", "pe_n", "en", "vdd", 1, note="series pmos, 2x")
    c.pmos("MPE_P2", "penb", "en_q", "pe_n", 1, note="series pmos, 2x")
    c.nmos("MPE_N1", "penb", "en", "vss", 0.3, note="bias stays on until en_q falls")
    c.nmos("MPE_N2", "penb", "en_q", "vss", 0.3, note="static, small")
    inverter(c, "IPE", "penb", "pen", 0.5, 0.3, "static, small", "static, small")
    c.pmos("MSW", "rtop", "penb", "vdd", 1, note="bias switch, 50 mV drop at 25 uA")
    c.rppd("RBIAS", "rtop", "nbias", 0.5, Q["rbias_l"], "23.8 kohm: 25 uA reference")
    c.nmos("MREF", "nbias", "nbias", "vss", Q["ref_w"], 0.26, note="1u/0.26u, tail copies it 6x")
    c.nmos("MOFF", "nbias", "penb", "vss", 0.5, note="grounds nbias when off")

    c.section("INPUT STAGE")
    c.nmos("MT_PA", "t_pa", "nbias", "vss", Q["tail_w"], 0.26, Q["tail_ng"], "6x MREF: 150 uA")
    c.nmos("MI_P", "pan", "inp", "t_pa", Q["in_w"], note="4u: about 7 fF on each ring output")
    c.nmos("MI_N", "pap", "inn", "t_pa", Q["in_w"], note="matches MI_P")
    c.rppd("RL_PA_P", "vdd", "pap", 0.5, Q["pa_rl"], "2.6 kohm: gain 3 ahead of the mirrors")
    c.rppd("RL_PA_N", "vdd", "pan", 0.5, Q["pa_rl"], "matches RL_PA_P")
    c.wire("cw_pap", "pap", "0.5f", "5 um")
    c.wire("cw_pan", "pan", "0.5f", "5 um")
    c.nmos("MT", "tail", "nbias", "vss", Q["tail_w"], 0.26, Q["tail_ng"], "6x MREF: 150 uA")
    c.nmos("MJ_P", "x1", "pap", "tail", Q["in_w"], note="full steer on the 0.4 V preamp swing")
    c.nmos("MJ_N", "x2", "pan", "tail", Q["in_w"], note="matches MJ_P")
    c.pmos("ML_P", "x1", "x1", "vdd", Q["dio_w"], Q["ml"], note="diode load, halves matched")
    c.pmos("ML_N", "x2", "x2", "vdd", Q["dio_w"], Q["ml"], note="matches ML_P")
    c.pmos("MPM_A", "za", "x1", "vdd", Q["pm_w"], Q["ml"], note="1:1 copy of the x1 current")
    c.nmos("MNM_A", "za", "za", "vss", Q["nm_w"], Q["ml"], note="diode of the pull-down mirror")
    c.pmos("MPM_B", "zb", "x2", "vdd", Q["pm_w"], Q["ml"], note="matches MPM_A")
    c.nmos("MNM_B", "zb", "zb", "vss", Q["nm_w"], Q["ml"], note="matches MNM_A")
    c.pmos("MPU_A", "oa", "x2", "vdd", Q["pm_w"], Q["ml"], note="1:1 pull-up, one mirror delay")
    c.nmos("MND_A", "oa", "za", "vss", Q["nd_w"], Q["ml"], note="1.13:1 pull-down evens out its extra mirror")
    c.pmos("MPU_B", "ob", "x1", "vdd", Q["pm_w"], Q["ml"], note="matches MPU_A")
    c.nmos("MND_B", "ob", "zb", "vss", Q["nd_w"], Q["ml"], note="matches MND_A")
    c.pmos("MOA", "oa", "pen", "vdd", 0.5, note="parks oa high when off")
    c.nmos("MOB", "ob", "penb", "vss", 0.3, note="parks ob low when off")
    for net in ("x1", "x2", "za", "zb", "oa", "ob"):
        c.wire("cw_" + net, net, "0.5f", "5 um")
    c.wire("cw_inp", "inp", "1f", "10 um")
    c.wire("cw_inn", "inn", "1f", "10 um")
    c.wire("cw_nbias", "nbias", "1f", "10 um")

    c.section("RAIL TO RAIL")
    inverter(c, "IA1", "oa", "a1", Q["inv1_p"], Q["inv1_n"], "2:1, threshold near mid supply", "2:1")
    inverter(c, "IB1", "ob", "b1", Q["inv1_p"], Q["inv1_n"], "matches IA1", "matches IA1")
    inverter(c, "XA", "a1", "b1", Q["x_p"], Q["x_n"], "as strong as IA1, so a1 and b1 meet halfway", "as strong as IA1")
    inverter(c, "XB", "b1", "a1", Q["x_p"], Q["x_n"], "matches XA", "matches XA")
    inverter(c, "IA2", "a1", "a2", Q["inv2_p"], Q["inv2_n"], "drives two flip-flop clocks", "2:1")
    inverter(c, "IB2", "b1", "b2", Q["inv2_p"], Q["inv2_n"], "drives the nand, fan-out 4", "2:1")
    c.wire("cw_a1", "a1", "0.5f", "5 um")
    c.wire("cw_b1", "b1", "0.5f", "5 um")
    c.wire("cw_a2", "a2", "1f", "10 um to the flip-flops")
    c.wire("cw_b2", "b2", "0.5f", "5 um")

    c.section("GLITCH-FREE ENABLE")
    c.cell("XS1", "sg13g2_dfrbp_1", dict(CLK="a2", D="en", RESET_B="vdd", Q="en_s", Q_N="en_s_n"),
           "samples en when clk_out falls")
    c.cell("XS2", "sg13g2_dfrbp_1", dict(CLK="a2", D="en_s", RESET_B="vdd", Q="en_q", Q_N="en_q_n"),
           "second stage against metastability")
    c.wire("cw_en_q", "en_q", "1f", "10 um")

    c.section("OUTPUT DRIVER")
    c.pmos("MG_PA", "g", "b2", "vdd", Q["nand_p"], note="5u: nand rise equals its fall")
    c.pmos("MG_PB", "g", "en_q", "vdd", Q["nand_p"], note="matches MG_PA")
    c.nmos("MG_NA", "g", "b2", "gm", Q["nand_n"], ng=2, note="clock on the output side")
    c.nmos("MG_NB", "gm", "en_q", "vss", Q["nand_n"], ng=2, note="series pair, 4u each")
    inverter(c, "IDRV", "g", "clk_out", Q["drv_p"], Q["drv_n"], "18u: 200 fF in 40 ps, rise equals fall",
             "8u: 200 fF in 40 ps", 6, 2)
    c.wire("cw_g", "g", "1f", "10 um")
    c.wire("cw_out", "clk_out", "3f", "30 um to the pin")
    return c


def cells(names):
    out = []
    if not names or "divider" in names:
        out.append(divider())
    if not names or "outbuf" in names:
        out.append(outbuf())
    return out

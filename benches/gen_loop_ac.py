"""Writes the ota1_ac and ota2_ac decks: one broken-loop copy of each integrator per phase."""

from pathlib import Path

def mos(name, d, g, s, kind, w, l):
    b = "avdd" if kind.startswith("p") else "0"
    a = round(0.29 * w, 3)
    p = round(2 * w + 0.58, 3)
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w} l={l} ad={a} as={a} pd={p} ps={p}"

PHASES = {1: ("sampling", "dvdd", "0", "0"), 2: ("integrating", "0", "dvdd", "0"), 3: ("reset", "0", "dvdd", "dvdd")}

def network(n, k, cs_units, ci_units, tgn, tgp, sw, load_tg, load_sw):
    ota, cmfb = f"ota{n}", f"cmfb{n}"
    name, p1, p2, rst = PHASES[k]
    inv = lambda v: "0" if v == "dvdd" else "dvdd"
    s = f"_{k}"
    L = [f"* {name} phase"]
    L.append(f"vp1{s} p1{s} 0 {p1}".replace(" dvdd", " {dvdd}"))
    L.append(f"vp1b{s} p1b{s} 0 {inv(p1)}".replace(" dvdd", " {dvdd}"))
    L.append(f"vp2{s} p2{s} 0 {p2}".replace(" dvdd", " {dvdd}"))
    L.append(f"vp2b{s} p2b{s} 0 {inv(p2)}".replace(" dvdd", " {dvdd}"))
    L.append(f"vrst{s} rst{s} 0 {rst}".replace(" dvdd", " {dvdd}"))
    L.append(f"vrstb{s} rstb{s} 0 {inv(rst)}".replace(" dvdd", " {dvdd}"))
    L.append(f"xota{s} ainp{s} ainn{s} outp{s} outn{s} vctrlo{s} vbp vcp vcn vbn avdd 0 {ota}")
    L.append(f"xcmfb{s} outp{s} outn{s} vctrlr{s} vcm vbn p1{s} p1b{s} p2{s} p2b{s} avdd 0 {cmfb}")
    nw, nl = tgn
    pw, pl = tgp
    for side, vin, vdp, vdn in (("p", "inp", "vrefp", "vrefn"), ("n", "inn", "vrefn", "vrefp")):
        top, g, vg, out = f"s{side}{s}", f"g{side}{s}", f"vg{side}{s}", f"out{side}{s}"
        L.append(mos(f"xmi{side}n{s}", top, f"p1{s}", vin, "nfet_01v8_lvt", nw, nl))
        L.append(mos(f"xmi{side}p{s}", top, f"p1b{s}", vin, "pfet_01v8_lvt", pw, pl))
        L.append(mos(f"xmd{side}1n{s}", top, "0", vdp, "nfet_01v8_lvt", nw, nl))
        L.append(mos(f"xmd{side}1p{s}", top, "dvdd", vdp, "pfet_01v8_lvt", pw, pl))
        L.append(mos(f"xmd{side}2n{s}", top, f"p2{s}", vdn, "nfet_01v8_lvt", nw, nl))
        L.append(mos(f"xmd{side}2p{s}", top, f"p2b{s}", vdn, "pfet_01v8_lvt", pw, pl))
        for u in range(cs_units):
            L.append(f"xcs{side}{u+1}{s} {g} {top} sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")
        L.append(f"cwcs{side}{s} {top} 0 {25*cs_units}f")
        L.append(mos(f"xmc{side}{s}", g, f"p1{s}", "vcmi", "nfet_01v8_lvt", sw[0], sw[1]))
        L.append(mos(f"xmv{side}{s}", g, f"p2{s}", vg, "nfet_01v8_lvt", sw[0], sw[1]))
        for u in range(ci_units):
            L.append(f"xci{side}{u+1}{s} {vg} {out} sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")
        L.append(f"cwci{side}{s} {out} 0 {25*ci_units}f")
        L.append(mos(f"xmr{side}{s}", vg, f"rst{s}", "vcmi", "nfet_01v8_lvt", sw[0], sw[1]))
        wire = 10 if n == 1 else 5
        L.append(f"cwvg{side}{s} {vg} 0 {wire}f")
        L.append(f"cwg{side}{s} {g} 0 {wire}f")
        L.append(f"cws{side}{s} {top} 0 {2*wire}f")
        L.append(f"cwout{side}{s} {out} 0 {2*wire}f")
        if n == 1:
            lw, ll = load_tg
            L.append(mos(f"xml{side}n{s}", f"ls{side}{s}", f"p1{s}", out, "nfet_01v8_lvt", lw, ll))
            L.append(mos(f"xml{side}p{s}", f"ls{side}{s}", f"p1b{s}", out, "pfet_01v8_lvt", 2 * lw, 0.35))
            L.append(f"xcl{side}{s} lg{side}{s} ls{side}{s} sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")
            L.append(f"cwl{side}{s} ls{side}{s} 0 25f")
            L.append(mos(f"xmlc{side}{s}", f"lg{side}{s}", f"p1{s}", "vcmi", "nfet_01v8_lvt", load_sw[0], load_sw[1]))
            L.append(f"rlg{side}{s} lg{side}{s} 0 1g")
        else:
            L.append(f"cload{side}{s} {out} 0 20f")
    if n == 1:
        L.append(f"xcdp{s} outp{s} outn{s} sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")
        L.append(f"xcdn{s} outn{s} outp{s} sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8")
    L.append(mos(f"xmron{s}", f"outp{s}", f"rst{s}", f"outn{s}", "nfet_01v8_lvt", nw, nl))
    L.append(mos(f"xmrop{s}", f"outp{s}", f"rstb{s}", f"outn{s}", "pfet_01v8_lvt", pw, pl))
    L.append(f"lbrkp{s} vgn{s} ainp{s} 1t")
    L.append(f"lbrkn{s} vgp{s} ainn{s} 1t")
    L.append(f"cinjp{s} ainp{s} injp 1")
    L.append(f"cinjn{s} ainn{s} injn 1")
    L.append(f"lholdp{s} vgp{s} vcmi 1t")
    L.append(f"lholdn{s} vgn{s} vcmi 1t")
    L.append(f"xrep{s} vgn{s} vgp{s} repp{s} repn{s} vctrlr{s} vbp vcp vcn vbn avdd 0 {ota}")
    L.append(f"rrepp{s} repp{s} vcm 10k")
    L.append(f"rrepn{s} repn{s} vcm 10k")
    L.append(f"lbrkc{s} vctrlr{s} vctrlo{s} 1t")
    L.append(f"cinjc{s} vctrlo{s} injc 1")
    L.append(f"bserv{s} serv{s} 0 v = 0.7 + 0.4*tanh(25*((v(outp{s})+v(outn{s}))/2 - v(vcm)))")
    L.append(f"lserv{s} vctrlr{s} serv{s} 1t")
    L.append(f".nodeset v(outp{s})=0.9 v(outn{s})=0.9 v(vctrlr{s})=0.7 v(repp{s})=0.9 v(repn{s})=0.9")
    L.append("")
    return L

def gain_copy():
    """int1 itself in the integrating phase with static gates, for the DC gain of ota1."""
    L = ["* gain of ota1 read on int1 itself, integrating phase, y low, gates static",
         "* The virtual grounds and vctrl return to ideal servos through 1 TH, so they hold the dc point",
         "* (a mismatched ota would otherwise rail) and are open for ac. The signal enters through the dac.",
         "vgrefp grefp 0 dc 1.2 ac 0.5",
         "vgrefn grefn 0 dc 0.6 ac 0.5 180",
         "rgrefp grefp grefpr 50",
         "rgrefn grefn grefnr 50",
         "xint inp inn goutp goutn gvgp gvgn grefpr grefnr vcm vcmi vbp vcp vcn vbn",
         "+ p1_2 p1b_2 0 dvdd p2_2 p2b_2 0 dvdd dvdd 0 rst_2 rstb_2 avdd 0 int1"]
    for side, out in (("p", "goutp"), ("n", "goutn")):
        L.append(mos(f"xmg{side}n", f"gls{side}", "0", out, "nfet_01v8_lvt", 3, 0.15))
        L.append(mos(f"xmg{side}p", f"gls{side}", "dvdd", out, "pfet_01v8_lvt", 6, 0.35))
        L.append(f"rgls{side} gls{side} vcm 1g")
    L += ["bgholdp gholdp 0 v = v(vcmi) + 0.05*tanh(10*(v(goutp)-v(goutn)))",
          "bgholdn gholdn 0 v = v(vcmi) - 0.05*tanh(10*(v(goutp)-v(goutn)))",
          "lgholdp gvgp gholdp 1t",
          "lgholdn gvgn gholdn 1t",
          "bgserv gserv 0 v = 0.7 + 0.4*tanh(25*((v(goutp)+v(goutn))/2 - v(vcm)))",
          "lgserv xint.vctrl gserv 1t",
          ".nodeset v(goutp)=0.9 v(goutn)=0.9 v(xint.vctrl)=0.7",
          ""]
    return L


def loopgain(kind, k):
    s = f"_{k}"
    L = []
    if kind == "dm":
        L.append(f"let loop = -(v(vgn{s})-v(vgp{s}))/(v(ainp{s})-v(ainn{s}))")
    else:
        L.append(f"let loop = -v(vctrlr{s})/v(vctrlo{s})")
    L.append("let loop_db = db(loop)")
    L.append("let loop_ph = 180/pi*cph(loop)")
    L.append("if loop_db[0] > 0")
    L.append("  meas ac fu when loop_db=0 fall=1")
    L.append("  meas ac phu find loop_ph at=fu")
    L.append("  let pm = 180 + phu - 360*ceil(phu/360)")
    L.append("else")
    L.append("  let fu = 0")
    L.append("  let pm = 180")
    L.append("end")
    L.append(f"let pm_{kind}_{k} = pm")
    L.append(f"let fu_{kind}_{k} = fu")
    return L

def deck(n, *sizes):
    ota = f"ota{n}"
    L = [f"ota{n}_ac: integrator {n} loop gain in each phase, differential and common mode",
         "* generated by benches/gen_loop_ac.py, edit that script and run it again",
         f"* the loops are rebuilt from the schematic {ota} and cmfb{n}, because they cannot be broken",
         f"* inside the drawn int{n}", ""]
    L.append(".option num_threads=1")
    L.append("* more newton steps before gmin stepping, which loses the bias start-up at ss_cold")
    L.append(".option itl1=500")
    L.append("")
    L.append(".include ../circuits/bias.sp")
    L.append(f".include ../circuits/int{n}.sp")
    L.append("")
    L.append("* supplies and references")
    L.append("vavdd avdd 0 {vdd}")
    L.append("vdvdd dvdd 0 {dvdd}")
    L.append("iibias avdd ibias 10u")
    L.append("xbias ibias vbp vcp vcn vbn vcmi avdd 0 bias")
    L.append("vvcm vcmsrc 0 0.9")
    L.append("rvcm vcmsrc vcm 50")
    L.append("vvrefp vrefpsrc 0 1.2")
    L.append("rvrefp vrefpsrc vrefp 50")
    L.append("vvrefn vrefnsrc 0 0.6")
    L.append("rvrefn vrefnsrc vrefn 50")
    L.append("rinp vcm inp 1k")
    L.append("rinn vcm inn 1k")
    L.append("")
    L.append("* injection")
    L.append("vinjp injp 0 dc 0 ac 0.5")
    L.append("vinjn injn 0 dc 0 ac 0.5 180")
    L.append("vinjc injc 0 dc 0 ac 0")
    L.append("")
    L.append(f"* The loops are rebuilt from {ota} and cmfb{n} with the switch and capacitor sizes of int{n},")
    L.append(f"* because vctrl is internal to int{n} and sits on capacitors alone, so int{n} has no operating")
    L.append("* point with static gates and neither loop can be opened from outside. Each phase gets its")
    L.append("* own copy so that one operating point serves all of them.")
    L.append("* Each loop is broken through 1 TH with the signal injected through 1 F. A replica ota loads")
    L.append("* the return nodes. The ideal servo only sets the dc point that the sc cmfb settles to, and")
    L.append("* its inductor cuts it off for ac. The virtual grounds are held at vcmi the same way.")
    L.append("* Each servo swings vctrl over 0.3 to 1.1 V about a fixed 0.7 V. Centred on vbn it once pulled")
    L.append("* vbn down through the cmfb switches at ss_hot and held the bias in its zero-current state.")
    L.append("")
    for k in (1, 2, 3):
        L += network(n, k, *sizes)
    if n == 1:
        L += gain_copy()
    L.append(".control")
    L.append("op")
    L.append("let headroom = 10")
    dev = {"xm0a": "p", "xm0b": "p", "xm1": "pl", "xm2": "pl", "xm3": "n", "xm4": "n", "xm5": "n", "xm6": "n",
           "xm7": "n", "xm8": "n", "xm9": "p", "xm10": "p", "xm11": "p", "xm12": "p"}
    for d, t in dev.items():
        model = {"p": "pfet_01v8", "pl": "pfet_01v8_lvt", "n": "nfet_01v8"}[t]
        ref = f"@m.xota_2.{d}.msky130_fd_pr__{model}"
        L.append(f"let margin = abs({ref}[vds]) - abs({ref}[vdsat])")
        L.append("if margin < headroom")
        L.append("  let headroom = margin")
        L.append("end")
    L.append("let headroom_mv = 1000*headroom")
    L.append("let vctrl_v = v(vctrlo_2)")
    L.append("let outcm_v = (v(outp_2)+v(outn_2))/2")
    L.append("let vbn_v = v(vbn)")
    L.append("let vcmi_v = v(vcmi)")
    L.append("print headroom_mv vctrl_v outcm_v vbn_v vcmi_v")
    L.append("")
    L.append("* differential")
    L.append("ac dec 20 1 10g")
    if n == 1:
        L.append("let gain_db = db((v(goutp)-v(goutn))/(v(gvgp)-v(gvgn)))[0]")
        L.append("let gain_copy_db = db((v(outp_2)-v(outn_2))/(v(ainp_2)-v(ainn_2)))[0]")
        L.append("print gain_copy_db")
    else:
        L.append("let gain_db = db((v(outp_2)-v(outn_2))/(v(ainp_2)-v(ainn_2)))[0]")
    for k in (1, 2, 3):
        L += loopgain("dm", k)
    L.append("let ugf_mhz = fu_dm_2/1e6")
    L.append("let ugf_p1_mhz = fu_dm_1/1e6")
    L.append("let pm_dm_deg = min(pm_dm_1, pm_dm_2)")
    L.append("let pm_reset_deg = pm_dm_3")
    L.append("print gain_db pm_dm_deg pm_reset_deg ugf_mhz ugf_p1_mhz pm_dm_1 pm_dm_2")
    L.append("")
    L.append("* common mode")
    L.append("alter vinjp acmag = 0")
    L.append("alter vinjn acmag = 0")
    L.append("alter vinjc acmag = 1")
    if n == 1:
        L.append("alter vgrefp acmag = 0")
        L.append("alter vgrefn acmag = 0")
    L.append("ac dec 20 1 10g")
    for k in (1, 2, 3):
        L += loopgain("cm", k)
    L.append("let pm_cm_deg = min(pm_cm_1, pm_cm_2)")
    L.append("print pm_cm_deg pm_cm_1 pm_cm_2 pm_cm_3")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"

HERE = Path(__file__).resolve().parent
(HERE / "ota1_ac.sp").write_text(deck(1, 4, 8, (10, 0.15), (20, 0.35), (10, 0.15), (3, 0.15), (3, 0.15)))
(HERE / "ota2_ac.sp").write_text(deck(2, 1, 2, (3, 0.15), (6, 0.35), (3, 0.15), None, None))

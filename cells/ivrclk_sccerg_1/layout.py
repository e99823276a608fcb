"""ivrclk_sccerg_1 layout: klayout.db over the kit's rule table (manifest: why not lclayout).

Floorplan, left to right:
  L  EN clamp of dp, data NOR (EN on top of its pull-up) + DG inverter, clock NOR: NMOS low, PMOS
     high, a wide channel between them where nets run in Metal1 across the GatPoly gate columns
     (levels LV); dp crosses the channel at the west edge, DG's two rows join through a poly column;
  J  a staircase lifting L's levels onto M's tracks (DB crosses under DG in GatPoly);
  M  reset and set stacks (NMOS only); the PMOS row above them is a routing field: Metal1 tracks
     (TR) joined to the stacks' gates through GatPoly columns;
  R  X pull-ups, QB inverter, output and weak feedback.
An S/D net of both rows (DB, CKB, QB, QI) joins through one of its own gate columns, so no Metal1
wire has to cross the channel; crossings of Metal1 wires go under in GatPoly.
Metal1 only inside the cell, as the kit's flops.
"""
from ivrclk.layout import RAIL_HALF, ROW_H, TIE_HALF

# Floorplan: typed positions and slack (nm), no rule values.  Every distance a rule bounds is that
# rule, read by name when the cell is drawn, plus the slack named here; the build then checks the
# result against the table (ivrclk.rulecheck) and stops if this floorplan cannot follow it.
L13 = 130                           # the CDL's 0.13 um channels (device sizes, not rules)
PD_W = 600                          # the CDL's W of L1's pull-up (MPD)
X0 = 200                            # west edge of the first strip
ACT_SLACK = 10                      # between strips: Act_b and this
LINK_SLACK = 30                     # stack links above the VSS contacts' pads: M1_b and up to this
TR_SLACK = 60                       # M's lowest track above the links' pads: M1_b and up to this
DP_SLACK = 10                       # dp's wires beside the pads they pass: M1_b and this
POLY_SLACK = 5                      # DG's poly column beside DB's pads: Gat_b and this
CAP_JOIN = 80                       # a poly column's overlap with the gate end cap it joins
XLV = 2600                          # R: X pull-up drains to the MPSET gate column
QBLV = 2180                         # R: QB from M to the MPXR gate and the feedback gate column
QBB = 1950                          # R: QB inverter drains to the output gate columns
PINLOW = 1000                       # L: CLK pin landing below the channel levels

# The rules the row's limits and a pad's clearances are derived from (ivrclk.layout.Derived), named
# when a stack of levels no longer fits
ROW_ACTIV = ("Act_b", "Gat_c", "Gat_d", "pSD_i", "pSD_j")          # N_ACT_MIN, P_ACT_MAX
PADS = ("Cnt_a", "Cnt_c", "Cnt_d", "Cnt_e", "M1_c1")               # contact and poly-contact pads
STRIPS = ("Cnt_a", "Cnt_c", "Cnt_f", "Gat_d")                     # where a strip puts its gates and contacts


def draw(c):
    m1, poly, pc = c.m1, c.poly, c.polycon
    d = c.d
    c.gate_l = L13
    CNT, CNT_ACT, M1W, PAD_M1, PAD_POLY = d.CNT, d.CNT_ACT, d.M1W, d.PAD_M1, d.PAD_POLY
    NY = d.N_ACT_MIN                    # NMOS strips share this bottom edge
    PY = d.P_ACT_MAX                    # PMOS strips share this top edge
    GAP = d.ACT_SPACE + ACT_SLACK       # between strips
    PITCH = d.M1_PITCH                  # Metal1 tracks
    LOW = NY + CNT_ACT + CNT // 2       # lowest contact in an NMOS strip (VSS, short way to the rail)
    above = PAD_M1 + d.M1_SPACE + M1W // 2          # a wire's centre above a contact pad's centre
    # M: stack node links along the N row (LINK) above the VSS contacts, six tracks (TR) above the
    # links and below the VDD rail and tie row; the floorplan's slack is given up first
    tr_top = min(ROW_H - RAIL_HALF - d.M1_SPACE - M1W // 2,              # Metal1 below the VDD rail
                 ROW_H - TIE_HALF - d.GAT_ACT - PAD_POLY,                 # poly pads below its tie row
                 ROW_H - TIE_HALF - d.CNT_POLY_ACT - CNT // 2)            # and their contacts
    room = tr_top - 5 * PITCH - (LOW + 2 * above)
    LINK = LOW + above + max(0, min(LINK_SLACK, room))              # contact height of the stack nodes linked along the N row
    tr0 = LINK + above + max(0, min(TR_SLACK, room - LINK_SLACK))
    c.fit("M's six Metal1 tracks over the stacks (pitch M1_a + M1_b)", tr0, tr_top - 5 * PITCH,
          ("M1_a", "M1_b") + ROW_ACTIV + PADS)
    TR = [tr0 + k * PITCH for k in range(6)]                          # tracks over M
    DB_LOW = PY - PD_W + CNT // 2 + CNT_ACT                          # L1: DB's P contact as low as its strip allows
    DP_HIGH = PY - CNT // 2 - CNT_ACT                               # L1: dp's P contact as high
    DP_WIRE = DB_LOW + PAD_M1 + d.M1_SPACE + M1W // 2 + DP_SLACK    # dp's wire, clear of DB's contact
    # ---- L1: EN clamp of dp, data NOR (EN on top of its pull-up), DG inverter --------------
    # N: dp | EN (MNDC) | VSS | D (MND) | DB | EN (MNDE) | VSS | DB (MNDG) | DG
    # P:                  DB  | D (MPD) | dp | EN (MPDE) | VDD | DB (MPDG) | DG
    # dp leaves the P row over DB's (low) contact and crosses the channel at the cell's west edge,
    # west of every net that runs east, so the clamp needs no crossing of its own.
    x = X0
    nd = c.nstrip(x, NY, 420, [("c", "dp"), ("g", "EN", L13, 300), ("c", "VSS"), ("g", "D"), ("c", "DB"),
                               ("g", "EN"), ("c", "VSS"), ("g", "DB", L13, 300), ("s", "DG", 150), ("c", "DG")])
    xp = nd.c(1)[0] - CNT // 2 - CNT_ACT               # P's first contact sits over N's VSS contact
    pd = c.pstrip(xp, PY, PD_W, [("c", "DB", DB_LOW), ("g", "D"), ("c", "dp", DP_HIGH), ("g", "EN"), ("c", "VDD"),
                                ("g", "DB", L13, 420), ("s", "DG", 150), ("c", "DG")], top_aligned=True)
    c.require([nd.gx(k)[:2] for k in (1, 2, 3)] == [pd.gx(k)[:2] for k in (0, 1, 2)],
              "L1: N and P gates D, EN, DB share their columns", STRIPS)
    # channel levels in L, poly contacts on the highest and the lowest: between L1's P strip and its
    # N strip and contacts (L2's are narrower)
    pad_off_act = max(PAD_POLY + d.GAT_ACT, CNT // 2 + d.CNT_POLY_ACT)     # a poly contact's centre off Activ
    lv_top = PY - PD_W - pad_off_act
    lv_low = max(NY + nd.w + pad_off_act, max(cy for _, _, cy in nd.contacts) + above)
    c.fit("L's five Metal1 levels in the channel (pitch M1_a + M1_b)", lv_low, lv_top - 4 * PITCH,
          ("M1_a", "M1_b") + ROW_ACTIV + PADS)
    LV = [lv_top - (4 - k) * PITCH for k in range(5)]
    x = max(nd.x1, pd.x1) + GAP + 200
    # ---- L2: clock NOR, pull-down stronger than pull-up -------------------------------------
    nc = c.nstrip(x, NY, 300, [("c", "VSS"), ("g", "CLK", 1000, 150), ("c", "CKB"), ("g", "EN"), ("c", "VSS")])
    pcs = c.pstrip(x, PY, 300, [("c", "VDD"), ("g", "CLK", 600), ("s", "ckp", 500), ("g", "EN", 600),
                                ("c", "CKB")], top_aligned=True)
    xj = max(nc.x1, pcs.x1) + 300
    # ---- M: reset stack, set stack -----------------------------------------------------------
    # gates joined without a contact lie far enough apart for poly pads on both columns (Gat_b)
    SPAN = max(d.SD_SHARED, 2 * PAD_POLY + d.GAT_SPACE - L13)
    x = xj + 6 * PITCH + 200
    rs = c.nstrip(x, NY, 800, [("c", "r1", LINK), ("g", "DB"), ("s", "r2", SPAN), ("g", "CLK"), ("c", "VSS", LOW),
                               ("g", "EN"), ("c", "r1", LINK), ("g", "CKB"), ("s", "QI", 300), ("c", "QI", LINK)])
    x = rs.x1 + GAP
    ss = c.nstrip(x, NY, 800, [("c", "s1", LINK), ("g", "QB"), ("s", "s2", SPAN), ("g", "DG"), ("s", "s3", SPAN),
                               ("g", "CLK"), ("c", "VSS", LOW), ("g", "EN"), ("c", "s1", LINK), ("g", "CKB"),
                               ("c", "X", LINK)])
    xr = ss.x1 + GAP

    # ---- rails -------------------------------------------------------------------------------
    for st in (nd, nc, rs, ss):
        for net, cx, cy in st.contacts:
            if net == "VSS":
                m1((cx, cy), (cx, 0))
    for st in (pd, pcs):
        for net, cx, cy in st.contacts:
            if net == "VDD":
                m1((cx, cy), (cx, ROW_H))

    # ---- L routing ---------------------------------------------------------------------------
    xenc, xd, xen1, xdb = nd.g(0), nd.g(1), nd.g(2), nd.g(3)
    # gate columns through the channel (N gate top to P gate bottom)
    for k in (1, 2, 3):
        x0, x1, _ = nd.gx(k)
        poly(((x0 + x1) // 2, nd.y0), ((x0 + x1) // 2, pd.y0))
    # dp: P contact up onto the high wire, west past DB's contact, down the west edge to the clamp
    xv = xenc - PAD_M1 - d.M1_SPACE - M1W // 2 - DP_SLACK
    m1(pd.c(1), (pd.c(1)[0], DP_WIRE), (xv, DP_WIRE), (xv, nd.c(0)[1]), nd.c(0))
    # EN: the clamp's gate column rises to LV[3], joined to the NOR's EN column, which also leaves east on LV[1]
    poly((xenc, nd.y0 + nd.gx(0)[2]), (xenc, LV[3]))
    pc(xenc, LV[3]); pc(xen1, LV[3]); pc(xen1, LV[1])
    m1((xenc, LV[3]), (xen1, LV[3]))
    xen2 = nc.g(1)
    pc(xen2, LV[1])
    m1((xen1, LV[1]), (xj + 4 * PITCH, LV[1]), (xj + 4 * PITCH, TR[1]))
    c.pin("EN", xen1 + 300, LV[1] - M1W // 2, xen1 + 800, LV[2] + M1W // 2)
    # D: pin on the D column at LV[2]
    pc(xd, LV[2])
    c.pin("D", xd - 200, LV[1] - M1W // 2, xd + 190, LV[2] + M1W // 2)        # room for a Via1 landing
    # DB: P drain down to LV[4], N drain up to LV[0], both onto the DB gate column; leaves east on LV[3]
    m1(pd.c(0), (pd.c(0)[0], LV[4]), (xdb, LV[4])); pc(xdb, LV[4])
    m1(nd.c(2), (nd.c(2)[0], LV[0]), (xdb, LV[0])); pc(xdb, LV[0])
    pc(xdb, LV[3])
    c.rect("GatPoly", xdb - PAD_POLY, LV[3], xdb + PAD_POLY, LV[4])          # no notch between neighbouring pads
    # DB crosses under DG in J: DB rises to TR[4] and DG to TR[3], the order the M tracks need (DB, not
    # DG, runs beside CKB's TR[5]: DG's fall beside CKB narrowed the reset window)
    xa = xj + PITCH + PITCH // 2
    m1((xdb, LV[3]), (xa, LV[3])); pc(xa, LV[3])
    poly((xa, LV[3]), (xa, TR[4])); pc(xa, TR[4])
    # DG: P drain down to LV[4], N drain up to LV[0]; joined by a poly column east of the DB pads,
    # under the wires running east; leaves east on LV[4]
    xdg, xdgj = nd.c(4)[0], xdb + PAD_POLY + d.GAT_SPACE + PAD_POLY + POLY_SLACK
    c.require(xdg == pd.c(3)[0], "L1: DG's N and P contacts share a Metal1 column", STRIPS)
    m1(pd.c(3), (xdg, LV[4]), (xdgj, LV[4])); pc(xdgj, LV[4])
    m1(nd.c(4), (xdg, LV[0]), (xdgj, LV[0])); pc(xdgj, LV[0])
    poly((xdgj, LV[0]), (xdgj, LV[4]))
    m1((xdgj, LV[4]), (xj + PITCH, LV[4]), (xj + PITCH, TR[3]))
    # CLK slab: N and P long gates joined; pin on LV[2]; leaves east on LV[2]
    cx0, cx1, _ = nc.gx(0)
    px0, px1, _ = pcs.gx(0)
    c.rect("GatPoly", max(cx0, px0), nc.y0, min(cx1, px1), pcs.y0)
    xclk = (max(cx0, px0) + min(cx1, px1)) // 2
    pc(xclk, LV[2])
    m1((xclk, LV[2]), (xj + 3 * PITCH, LV[2]), (xj + 3 * PITCH, TR[2]))
    pc(xclk, PINLOW)
    c.pin("CLK", xclk - 250, PINLOW - 130, xclk + 250, PINLOW + 200)
    # EN column of the clock NOR: N gate up into the P gate
    ex0, ex1, _ = nc.gx(1)
    c.require(pcs.gx(1)[0] <= ex0 and ex1 <= pcs.gx(1)[1], "clock NOR: the N EN gate sits under the P EN gate", STRIPS)
    poly(((ex0 + ex1) // 2, nc.y0), ((ex0 + ex1) // 2, pcs.y0 - pcs.w - d.GAT_END + CAP_JOIN))   # into the P gate's end cap
    # CKB: NMOS drain on LV[0] -> TR[0]; PMOS drain east at its own height -> TR[5]
    m1(nc.c(1), (nc.c(1)[0], LV[0]), (xj + 5 * PITCH, LV[0]), (xj + 5 * PITCH, TR[0]))
    m1(pcs.c(1), (xj, pcs.c(1)[1]), (xj, TR[5]))

    # ---- M tracks ----------------------------------------------------------------------------
    def column(st, k, *ys):
        """Gate k of a stack rises to the highest track; a poly contact on each listed track."""
        gxm = st.g(k)
        poly((gxm, st.y0 + st.w), (gxm, max(ys)))
        for y in ys:
            pc(gxm, y)
        ys = sorted(ys)
        for a, b in zip(ys, ys[1:]):
            if b - a - 2 * PAD_POLY < d.GAT_SPACE:     # pads on one column closer than Gat_b: fill the notch
                c.rect("GatPoly", gxm - PAD_POLY, a, gxm + PAD_POLY, b)
        return gxm
    c_db, c_clk_r, c_en_r, c_ckb_r = (column(rs, 0, TR[4]), column(rs, 1, TR[2]), column(rs, 2, TR[1]),
                                      column(rs, 3, TR[0], TR[4], TR[5]))
    c_qb, c_dg, c_clk_s, c_en_s, c_ckb_s = (column(ss, 0, TR[5]), column(ss, 1, TR[3]), column(ss, 2, TR[2]),
                                            column(ss, 3, TR[1]), column(ss, 4, TR[4]))
    m1((xj + 5 * PITCH, TR[0]), (c_ckb_r, TR[0]))           # CKB (low half)
    m1((xj + 4 * PITCH, TR[1]), (c_en_s, TR[1]))            # EN
    m1((xj + 3 * PITCH, TR[2]), (c_clk_s, TR[2]))           # CLK
    m1((xj + PITCH, TR[3]), (c_dg, TR[3]))                  # DG
    m1((xa, TR[4]), (c_db, TR[4]))                          # DB
    m1((c_ckb_r, TR[4]), (c_ckb_s, TR[4]))                  # CKB to the set stack
    m1((xj, TR[5]), (c_ckb_r, TR[5]))                       # CKB (high half)
    # stack node links along the N row
    m1(rs.c(0), rs.c(2)); m1(ss.c(0), ss.c(2))
    # QI rises from the reset stack onto TR[0]; QB arrives on TR[5]; X leaves east at LINK
    m1(rs.c(3), (rs.c(3)[0], TR[0]), (xr + 400, TR[0]))
    # QB comes down from TR[5] at the edge of R to its level in R
    m1((c_qb, TR[5]), (xr, TR[5]), (xr, QBLV))
    m1(ss.c(3), (xr, LINK))
    m1((rs.c(3)[0], TR[0]), (xr, TR[0]))

    # ---- R: X pull-ups | set device + weak feedback + output | QB inverter --------------------
    x = xr + 400
    pxg = c.pstrip(x, PY, 300, [("c", "X"), ("g", "QB"), ("c", "VDD"), ("g", "QI", 500, 150), ("c", "X")],
                   top_aligned=True)
    x = pxg.x1 + GAP
    pm = c.pstrip(x, PY, 420, [("c", "VDD"), ("g", "X"), ("s", "QI", 550), ("c", "QI"), ("g", "QB", 500, 150),
                               ("c", "VDD"), ("g", "QB", L13, 1120), ("s", "Q", 550), ("c", "Q")], top_aligned=True)
    xqi = pm.c(1)[0]
    nm_ = c.nstrip(xqi - CNT // 2 - CNT_ACT, NY, 740, [("c", "QI"), ("g", "QB", 500, 150), ("c", "VSS"), ("g", "QB"),
                                                     ("s", "Q", 550), ("c", "Q", LOW)])
    c.require(nm_.gx(0)[0] == pm.gx(1)[0] and nm_.gx(1)[0] == pm.gx(2)[0],
              "R: the feedback and output gates of both rows share their columns", STRIPS)
    c.require(nm_.c(2)[0] == pm.c(3)[0], "R: Q's N and P contacts share a Metal1 column", STRIPS)
    x = max(pm.x1, nm_.x1) + GAP
    pq = c.pstrip(x, PY, 420, [("c", "VDD"), ("g", "QI"), ("c", "QB")], top_aligned=True)
    nq = c.nstrip(x, NY, 300, [("c", "VSS"), ("g", "QI"), ("c", "QB")])
    c.require(nq.c(1)[0] == pq.c(1)[0], "R: QB's N and P contacts share a Metal1 column", STRIPS)
    c.right = max(pq.x1, nq.x1)
    for st in (nm_, nq):
        for net, cx, cy in st.contacts:
            if net == "VSS":
                m1((cx, cy), (cx, 0))
    for st in (pxg, pm, pq):
        for net, cx, cy in st.contacts:
            if net == "VDD":
                m1((cx, cy), (cx, ROW_H))
    # X: from the set stack on LINK to the MPSET gate column; the pull-up drains join it on XLV
    xg = pm.g(0)
    poly((xg, LINK), (xg, PY - 420))
    pc(xg, LINK)
    m1((xr, LINK), (xg, LINK))
    m1(pxg.c(0), (pxg.c(0)[0], XLV), (xg, XLV)); m1(pxg.c(2), (pxg.c(2)[0], XLV))
    pc(xg, XLV)
    # QI: TR[0] to the MPXK gate and the QI column (MPSET, MPFB, MNFB drains), then under Q to MPQB/MNQB
    xk = pxg.g(1)
    poly((xk, TR[0]), (xk, PY - 150))
    pc(xk, TR[0])
    m1((xr, TR[0]), (xqi, TR[0]))
    m1(nm_.c(0), pm.c(1))
    xq = pm.c(3)[0]
    xiu = xq - M1W // 2 - d.M1_SPACE - PAD_M1     # QI's poly contact west of the Q column
    m1((xqi, TR[0]), (xiu, TR[0])); pc(xiu, TR[0])
    xqg = pq.g(0)
    poly((xiu, TR[0]), (xqg, TR[0]))
    poly((xqg, nq.y0), (xqg, PY))                 # MPQB/MNQB gate column
    # QB: level QBLV to the MPXR gate, then under the QI column onto the feedback gate column
    xb = pxg.g(0)
    poly((xb, QBLV), (xb, PY - 300))
    pc(xb, QBLV)
    xbu = xqi - M1W // 2 - d.M1_SPACE - CNT // 2  # QB's poly contact (pad upright) west of the QI column
    m1((xr, QBLV), (xbu, QBLV)); pc(xbu, QBLV, False)
    xfb = pm.g(1)
    poly((xbu, QBLV), (xfb, QBLV))
    poly((xfb, nm_.y0), (xfb, PY))                # MPFB/MNFB gate column
    xo = pm.g(2)
    poly((xo, nm_.y0), (xo, PY))                  # MPQ/MNQ gate column
    # QB inverter drains: one Metal1 column; west over its gate, under Q in poly, onto the output gates
    xqb = pq.c(1)[0]
    m1(nq.c(1), pq.c(1))
    xbd = xq + M1W // 2 + d.M1_SPACE + CNT // 2   # and east of the Q column
    m1((xqb, QBB), (xbd, QBB)); pc(xbd, QBB, False)
    poly((xbd, QBB), (xfb, QBB))
    # Q: output column
    m1(nm_.c(2), pm.c(3))
    c.pin("Q", xq - 150, 2250, xq + 150, 2900)
    c.strips = dict(nd=nd, pd=pd, nc=nc, pcs=pcs, rs=rs, ss=ss, pxg=pxg, pm=pm, nm=nm_, pq=pq, nq=nq)

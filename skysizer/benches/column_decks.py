"""Generated decks of one column: the precharge and write driver, and the sense amplifier, on 16 extracted bitcells."""

from __future__ import annotations

from .decks import Column, Deck, gap_measures, least_gap, states, unset_at_start


# column of the precharge and write driver

COLUMN_HEAD = """
.param vdd=1.2
.param vdd_cell={vdd}
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_precharge.spice
.include ../build/extracted/sram6t_write_driver.spice

vsupply vdd_pre 0 {vdd}
vdriver vdd_wd 0 {vdd}
vcell vdd_cell 0 {vdd_cell}
"""

COLUMN_A = Column("xa", "bla", "blba")
COLUMN_B = Column("xb", "blb", "blbb")


def precharge_restore() -> Deck:
    return Deck("sram6t_precharge_restore",
                "sram6t_precharge bit line restore on one extracted column of 16 cells", (
                    COLUMN_HEAD,
                    "vpre pre_n 0 pwl(0 {vdd} 100p {vdd} 120p 0)",
                    "",
                    "* column a as after a write of 0, column b with both lines low, where the equaliser carries nothing",
                    "xprea bla blba pre_n vdd_pre sram6t_precharge",
                    "xwda bla blba 0 0 vdd_wd 0 sram6t_write_driver",
                    COLUMN_A.lines(),
                    "xpreb blb blbb pre_n vdd_pre sram6t_precharge",
                    "xwdb blb blbb 0 0 vdd_wd 0 sram6t_write_driver",
                    COLUMN_B.lines(),
                    "",
                    "* every cell holds a checkerboard value; the bit lines start as after the write",
                    states((COLUMN_A, COLUMN_B), per_line=4),
                    """
.ic v(bla)=0 v(blba)={vdd} v(blb)=0 v(blbb)=0

.tran 1p 2n

.meas tran t_pre when v(pre_n)={0.5*vdd} fall=1
.meas tran t_a when v(bla)={0.95*vdd} rise=1
.meas tran t_b when v(blb)={0.95*vdd} rise=1
.meas tran precharge_ns param='(t_a - t_pre) * 1e9'
.meas tran precharge_both_low_ns param='(t_b - t_pre) * 1e9'
""",
                    [unset_at_start((COLUMN_A, COLUMN_B))],
                    "",
                    ".end",
                ))


def precharge_standby() -> Deck:
    return Deck("sram6t_precharge_standby",
                "sram6t_precharge and sram6t_write_driver standby current on one extracted column of 16 cells", (
                    COLUMN_HEAD,
                    "",
                    "* PRE_N, WE and D low, word lines low",
                    "xprea bla blba 0 vdd_pre sram6t_precharge",
                    "xwda bla blba 0 0 vdd_wd 0 sram6t_write_driver",
                    COLUMN_A.lines(),
                    "",
                    states((COLUMN_A,), ".nodeset", per_line=4),
                    """

.op

.control
run
let precharge_na = -1e9 * i(vsupply)
let write_driver_na = -1e9 * i(vdriver)
let array_na = -1e9 * i(vcell)
""",
                    least_gap((COLUMN_A,)),
                    """
echo precharge_na = $&precharge_na
echo write_driver_na = $&write_driver_na
echo array_na = $&array_na
echo least_gap_v = $&least_gap_v
.endc

.end
""",
                ))


def write_driver_write() -> Deck:
    selected = ((8, "wl"),)
    column_a = Column("xa", "bla", "blba", selected=selected)
    # row 8 of column b holds 0, the opposite of the 1 written into it
    column_b = Column("xb", "blb", "blbb", selected=selected, flipped=(8,))
    column_c = Column("xc", "blc", "blbc")
    groups = (column_a, column_b, column_c)
    return Deck("sram6t_write_driver_write",
                "sram6t_write_driver write against the selected cell on one extracted column of 16 cells", (
                    COLUMN_HEAD,
                    """
vdata d1 0 {vdd}
vwe we 0 pwl(0 0 100p 0 120p {vdd})
vwl wl 0 pwl(0 0 100p 0 120p {vdd})

* precharge off; row 8 is selected and holds the value opposite to the one written
xprea bla blba vdd_pre vdd_pre sram6t_precharge
xwda bla blba 0 we vdd_wd 0 sram6t_write_driver
""",
                    column_a.lines(),
                    "xpreb blb blbb vdd_pre vdd_pre sram6t_precharge",
                    "xwdb blb blbb d1 we vdd_wd 0 sram6t_write_driver",
                    column_b.lines(),
                    "",
                    "* column c writes 0 with every word line low, the driver's own pull for the hand calculation",
                    "xprec blc blbc vdd_pre vdd_pre sram6t_precharge",
                    "xwdc blc blbc 0 we vdd_wd 0 sram6t_write_driver",
                    column_c.lines(),
                    "",
                    states(groups, per_line=4),
                    """
.ic v(bla)={vdd} v(blba)={vdd} v(blb)={vdd} v(blbb)={vdd} v(blc)={vdd} v(blbc)={vdd}

.tran 1p 2n

.meas tran t_we when v(we)={0.5*vdd} rise=1
.meas tran t_a when v(bla)={0.1*vdd} fall=1
.meas tran t_b when v(blbb)={0.1*vdd} fall=1
.meas tran t_c when v(blc)={0.1*vdd} fall=1
.meas tran t_flip_a when v(xa8.q)=v(xa8.qb) cross=1
.meas tran t_flip_b when v(xb8.q)=v(xb8.qb) cross=1
.meas tran write0_pull_ns param='(t_a - t_we) * 1e9'
.meas tran write1_pull_ns param='(t_b - t_we) * 1e9'
.meas tran free_pull_ns param='(t_c - t_we) * 1e9'
.meas tran write0_flip_ns param='(t_flip_a - t_we) * 1e9'
.meas tran write1_flip_ns param='(t_flip_b - t_we) * 1e9'
.meas tran written0_v find par('v(xa8.qb) - v(xa8.q)') at=2n
.meas tran written1_v find par('v(xb8.q) - v(xb8.qb)') at=2n
""",
                    [unset_at_start(groups)],
                    "",
                    ".end",
                ))


# sense amplifier on a column

SENSE_HEAD = """
.param vdd=1.2
.param vdd_cell={vdd}
.param split=0.08
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
.include ../build/extracted/sram6t_sense_amp.spice

vsupply vdd 0 {vdd}
vcell vdd_cell 0 {vdd_cell}

* precharge to VDD through ideal switches while pre is high, and PRE_N of the latch nodes with it
spre_bl bl vdd pre 0 sw_pre
spre_blb blb vdd pre 0 sw_pre
.model sw_pre sw vt={vdd/2} vh=0.05 ron=200 roff=1e12
epre_n pre_n vdd 0 pre 1

* the column: 16 extracted bitcells, even rows store 1 and odd rows 0
"""

SENSE_COLUMN = Column("xc", "bl", "blb", word_line="wl{row}")
# rows 0 and 1 are read, so their word lines have sources of their own
SENSE_READ_ROWS = 2

SENSE_TRIGGER = """
* SAE is triggered once |BL - BLB| reaches the split, inside each read window, and rises
* through a 15 ps RC (33 ps from 10 to 90 %), as from a driver and not a step
bfire fire 0 v = {{vdd}} * v(win) / {{vdd}} * 0.5 * (1 + tanh((abs(v(bl) - v(blb)) - {split}) / 2m))
rsae fire sae_rc 1k
csae sae_rc 0 15f
esae sae 0 sae_rc 0 1
xdut bl blb pre_n sae q vdd 0 sram6t_sense_amp
.ic v(q)=0 v(xdut.qn)={{vdd}}
"""

SENSE_VOID = "* every cell must start with its storage nodes at least 0.9 VDD apart, else the run is void"


def sense_column() -> list[str]:
    idle = [f"vwl{row} wl{row} 0 0" for row in range(SENSE_READ_ROWS, SENSE_COLUMN.rows)]
    return SENSE_COLUMN.lines() + idle + states((SENSE_COLUMN,), low="{0}")


def sense_amp_resolve() -> Deck:
    return Deck("sram6t_sense_amp_resolve",
                "sram6t_sense_amp resolution time at the required split on a column of 16 extracted bitcells", (
                    SENSE_HEAD,
                    sense_column(),
                    """

* read row 0 (1), precharge, read row 1 (0)
vpre pre 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.7n 0 1.75n {vdd} 2.2n {vdd} 2.25n 0)
vwl0 wl0 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
vwl1 wl1 0 pwl(0 0 2.3n 0 2.35n {vdd} 3.3n {vdd} 3.35n 0)
vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 2.3n 0 2.35n {vdd} 3.3n {vdd} 3.35n 0)
""",
                    SENSE_TRIGGER.format(split="{split}"),
                    "",
                    ".tran 2p 3.6n",
                    "",
                    SENSE_VOID,
                    gap_measures((SENSE_COLUMN,)),
                    """

* resolve_ns is the larger of the two reads; read_ok holds only if Q took both values
.meas tran sae_1_s when v(sae)={vdd/2} rise=1
.meas tran q_1_s when v(q)={vdd/2} rise=1
.meas tran sae_2_s when v(sae)={vdd/2} rise=2
.meas tran q_2_s when v(q)={vdd/2} fall=1
.meas tran split_1_v find par('v(bl) - v(blb)') when v(sae)={vdd/2} rise=1
.meas tran split_2_v find par('v(blb) - v(bl)') when v(sae)={vdd/2} rise=2
.meas tran q_read_1_v find v(q) at=1.6n
.meas tran q_read_0_v find v(q) at=3.3n
.meas tran resolve_1_ns param='(q_1_s - sae_1_s) * 1e9'
.meas tran resolve_0_ns param='(q_2_s - sae_2_s) * 1e9'
.meas tran resolve_ns param='max(resolve_1_ns, resolve_0_ns)'
.meas tran split_mv param='1000 * min(split_1_v, split_2_v)'
.meas tran read_ok param='(q_read_1_v > 0.9 * vdd) * (q_read_0_v < 0.1 * vdd) * (unset_cells == 0)'

.end
""",
                ))


def sense_amp_hold() -> Deck:
    return Deck("sram6t_sense_amp_hold",
                "sram6t_sense_amp output held through a write swing and a precharge on a column of 16 extracted "
                "bitcells", (
                    SENSE_HEAD,
                    sense_column(),
                    """

* write drivers: ideal switches to ground
swr_bl bl 0 wbl 0 sw_write
swr_blb blb 0 wblb 0 sw_write
.model sw_write sw vt={vdd/2} vh=0.05 ron=500 roff=1e12

* read row 0 (1), swing BL to 0 with SAE low, precharge; then read row 1 (0), swing BLB, precharge
vpre pre 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.7n 0 1.75n {vdd} 2.2n {vdd} 2.25n 0 2.8n 0 2.85n {vdd} 3.3n {vdd} 3.35n 0 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0 5.6n 0 5.65n {vdd} 6.1n {vdd} 6.15n 0)
vwl0 wl0 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
vwl1 wl1 0 pwl(0 0 3.4n 0 3.45n {vdd} 4.4n {vdd} 4.45n 0)
vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 3.4n 0 3.45n {vdd} 4.4n {vdd} 4.45n 0)
vwbl wbl 0 pwl(0 0 2.3n 0 2.35n {vdd} 2.75n {vdd} 2.8n 0)
vwblb wblb 0 pwl(0 0 5.1n 0 5.15n {vdd} 5.55n {vdd} 5.6n 0)
""",
                    SENSE_TRIGGER.format(split="split"),
                    "",
                    ".tran 2p 6.2n",
                    "",
                    SENSE_VOID,
                    gap_measures((SENSE_COLUMN,)),
                    """

* Q must stay at 1 from the first read through 3.4 ns and at 0 from the second read to the end
.meas tran q_read_1_v find v(q) at=1.6n
.meas tran q_low_1_v min v(q) from=1.7n to=3.4n
.meas tran q_read_0_v find v(q) at=4.4n
.meas tran q_high_0_v max v(q) from=4.5n to=6.2n
.meas tran bl_swing_v min v(bl) from=2.3n to=2.8n
.meas tran blb_swing_v min v(blb) from=5.1n to=5.6n
.meas tran droop_mv param='1000 * max(vdd - q_low_1_v, q_high_0_v)'
.meas tran hold_ok param='(q_read_1_v > 0.9 * vdd) * (q_read_0_v < 0.1 * vdd) * (q_low_1_v > 0.9 * vdd) * (q_high_0_v < 0.1 * vdd) * (unset_cells == 0)'

.end
""",
                ))

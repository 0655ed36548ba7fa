#!/usr/bin/env python3
"""Writes the flow bench's report cases beside this script (python3 tests/cases/flow/make_cases.py)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "Written by tests/cases/flow/make_cases.py\n\n"
RULE = "-" * 57 + "\n"


def path(start, end, group, check, corner, slack, clock="clk"):
    state = "VIOLATED" if slack < 0 else "MET"
    return (
        f"Startpoint: {start}\n"
        f"            (rising edge-triggered flip-flop clocked by {clock})\n"
        f"Endpoint: {end}\n"
        f"          (rising edge-triggered flip-flop clocked by {clock})\n"
        f"Path Group: {group}\n"
        f"Path Type: {check}\n"
        f"Corner: {corner}\n\n"
        "  Delay    Time   Description\n" + RULE +
        f"   0.0000    0.0000   clock {clock} (rise edge)\n"
        f"   0.4100    0.4100 ^ {start}/CLK (sg13g2_dfrbpq_1)\n"
        f"   0.3200    0.7300 v {start}/Q (sg13g2_dfrbpq_1)\n"
        "             0.7300   data arrival time\n" + RULE +
        f"             {slack:.4f}   slack ({state})\n\n\n"
    )


def write(name, *parts):
    (HERE / name).write_text(HEADER + "".join(parts))


def lyrdb(*categories):
    items = "".join(
        "  <item>\n   <tags/>\n"
        f"   <category>'{category}'</category>\n"
        "   <cell>hushspur_ctrl</cell>\n   <visited>false</visited>\n"
        f"   <multiplicity>{multiplicity}</multiplicity>\n"
        "   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
        for category, multiplicity in categories
    )
    return (
        "<!-- Written by tests/cases/flow/make_cases.py -->\n"
        "<report-database>\n <description>DRC</description>\n <categories/>\n <cells/>\n"
        f" <items>\n{items} </items>\n</report-database>\n"
    )


def main():
    # setup worst at slow, hold worst at fast, each in both orders
    write("setup_slow.rpt",
          path("regs.g0[3]", "sequencer.code[2]", "clk", "max", "slow", 1.2345),
          path("fb_count.rise_gray[4]", "fb_count.rise_meta[4]", "path delay", "max", "slow", 0.4321, "fb_cnt"))
    write("setup_fast.rpt",
          path("fb_count.rise_count[1]", "fb_count.rise_count[7]", "fb_cnt", "max", "fast", 2.6010, "fb_cnt"),
          path("regs.g0[3]", "sequencer.code[2]", "clk", "max", "fast", 3.3021))
    write("hold_slow.rpt",
          path("measure.timer[0]", "measure.timer[1]", "clk", "min", "slow", 0.1502),
          path("fb_count.fall_count[2]", "fb_count.fall_count[2]", "fb_cnt", "min", "slow", 0.2044, "fb_cnt"))
    write("hold_fast.rpt",
          path("measure.timer[0]", "measure.timer[1]", "clk", "min", "fast", 0.0512),
          path("lock_detect.early_sync[0]", "lock_detect.early_sync[1]", "clk", "min", "fast", -0.0130))
    write("hold_fast_worst_first.rpt",
          path("lock_detect.early_sync[0]", "lock_detect.early_sync[1]", "clk", "min", "fast", -0.0130),
          path("measure.timer[0]", "measure.timer[1]", "clk", "min", "fast", 0.0512))
    write("setup_fast_worse.rpt", path("regs.g0[3]", "sequencer.code[2]", "clk", "max", "fast", 0.2110))

    # garbled: the second path lost its slack line; a negative slack marked as met; no paths
    truncated = path("regs.g0[4]", "sequencer.code[3]", "clk", "max", "slow", 0.9)
    write("setup_truncated.rpt", path("regs.g0[3]", "sequencer.code[2]", "clk", "max", "slow", 1.2345),
          truncated[:truncated.index("             0.9000")])
    write("setup_sign.rpt", path("regs.g0[3]", "sequencer.code[2]", "clk", "max", "slow", 0.5).replace("0.5000", "-0.5000"))
    write("no_paths.rpt", "No paths found.\n")

    # detailed router logs
    write("route_converged.log", "[INFO DRT-0199]   Number of violations = 370.\n",
          "[INFO DRT-0199]   Number of violations = 12.\n", "[INFO DRT-0199]   Number of violations = 0.\n")
    write("route_left.log", "[INFO DRT-0199]   Number of violations = 370.\n",
          "[INFO DRT-0199]   Number of violations = 3.\n")
    write("route_crashed.log", "[INFO DRT-0195] Start 0th optimization iteration.\n", "Segmentation fault\n")

    # KLayout report databases
    (HERE / "drc_clean.lyrdb").write_text(lyrdb())
    (HERE / "drc_markers.lyrdb").write_text(lyrdb(("M1.b", 1), ("M2.b", 2), ("M1.b", 1)))
    (HERE / "drc_garbled.lyrdb").write_text(lyrdb(("M1.b", 1))[:200])

    # typical report
    write("typical.rpt",
          "Cell type report:                       Count       Area\n"
          "  Fill cell                             26320   93318.22\n"
          "  Clock buffer                            142    5983.89\n"
          "  Sequential cell                         506   24790.15\n"
          "  Multi-Input combinational cell         3034   31394.56\n"
          "  Total                                 30002  155486.82\n"
          "Design area 62169 um^2 40% utilization.\n"
          "Group                    Internal    Switching      Leakage        Total\n"
          "                            Power        Power        Power        Power (Watts)\n"
          "------------------------------------------------------------------------\n"
          "Sequential           3.281681e-03 9.169514e-05 2.418137e-07 3.373618e-03  47.4%\n"
          "Total                5.722818e-03 1.396314e-03 8.517739e-07 7.119983e-03 100.0%\n")
    write("typical_no_power.rpt",
          "Cell type report:                       Count       Area\n"
          "  Total                                 30002  155486.82\n"
          "Design area 62169 um^2 40% utilization.\n")


if __name__ == "__main__":
    main()

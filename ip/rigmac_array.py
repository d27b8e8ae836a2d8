#!/usr/bin/env python3
"""Types out ip/rigmac_array.sp: sixteen cells on SL, the other columns' loads and the wire loads."""
import sys

ROWS = range(16)
OTHER_COLUMNS = 15


def netlist():
    lines = [
        "* Sixteen cells on one summing line, with the loads of the other fifteen columns",
        "* Typed out by ip/rigmac_array.py; edit that script, not this file.",
        "",
        "* One row of the other columns as seen by an activation line: their activation switches and",
        "* keepers, gates only, one finger a column.",
        ".subckt rigmac_actload ACT VDD VSS",
        f"XN VSS ACT VSS VSS sg13_lv_nmos w={0.15 * OTHER_COLUMNS:g}u l=0.13u ng={OTHER_COLUMNS}",
        f"XP VDD ACT VDD VDD sg13_lv_pmos w={0.15 * OTHER_COLUMNS:g}u l=0.13u ng={OTHER_COLUMNS}",
        ".ends rigmac_actload",
        "",
    ]

    ports = ["SL"] + [f"WL{i}" for i in ROWS] + ["BL", "BLB"] + [f"ACT{i}" for i in ROWS]
    lines += [f".subckt rigmac_array {' '.join(ports)} VBN VKP VDD VSS", "", "* CELLS"]
    lines += [f"XC{i} SL WL{i} BL BLB ACT{i} VBN VKP VDD VSS rigmac_cell" for i in ROWS]
    lines += ["", "* OTHER COLUMNS ON THE ACTIVATION LINES"]
    lines += [f"XL{i} ACT{i} VDD VSS rigmac_actload" for i in ROWS]
    lines += [
        "",
        "* WIRE LOADS",
        "* Column lines run 16 rows of 3 um at about 0.2 fF/um; row lines cross 16 columns of 12 um.",
        "cw_sl SL VSS 15f",
        "cw_bl BL VSS 12f",
        "cw_blb BLB VSS 12f",
        "cw_vbn VBN VSS 15f",
        "cw_vkp VKP VSS 15f",
    ]
    lines += [f"cw_act{i} ACT{i} VSS 40f" for i in ROWS]
    lines += [f"cw_wl{i} WL{i} VSS 40f" for i in ROWS]
    lines += [".ends rigmac_array", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "ip/rigmac_array.sp"
    with open(out, "w") as handle:
        handle.write(netlist())

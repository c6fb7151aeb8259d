"""Copies of the block netlists with mismatch left on in one block only.

Every kit device of the other blocks gets mm_ok=0, which the kit's models read
as no mismatch draw. The copies go to build/mc_split/BLOCK/.
"""

import os
import re
import sys

BLOCKS = ["hfs_sense", "hfs_ring", "hfs_bias", "hfs_squarer", "hfs_ctrl"]
KIT_DEVICE = re.compile(r"^x\S+(\s+\S+)+\s+(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|cap_cmim)(\s|$)", re.IGNORECASE)


def without_mismatch(text):
    lines = []
    for line in text.splitlines():
        if KIT_DEVICE.match(line) and "mm_ok" not in line:
            line = line.rstrip() + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_split(source, target, keep):
    if keep not in BLOCKS:
        raise SystemExit(f"mismatch_split: unknown block {keep}")
    os.makedirs(target, exist_ok=True)
    for block in BLOCKS:
        with open(os.path.join(source, f"{block}.spice")) as handle:
            text = handle.read()
        if block != keep:
            text = without_mismatch(text)
        with open(os.path.join(target, f"{block}.spice"), "w") as handle:
            handle.write(text)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: mismatch_split.py SOURCE_FOLDER TARGET_FOLDER BLOCK")
    write_split(*sys.argv[1:])


if __name__ == "__main__":
    main()

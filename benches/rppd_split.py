"""The kit's rppd with its two contact resistances moved out of the r3_cmc device.

Whole-modulator runs stalled where Newton iterates ran wild around rppd resistors, with singular
matrices at the inner contact nodes of the r3_cmc device (doc/failures.md). The copy made here
is the kit's subcircuit of the corner in use, with rc = 0 in its model card and each end's
contact resistance (rc, with tc1rc) as a plain resistor in series. It gives the same resistance
at every temperature, and its mismatch terms are the kit's.
"""

import pathlib
import re

NAME = "rppd_split"


def _section(text, name):
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise ValueError(f"no section {name}")
    return match.group(1)


def kit_subckt(header_text):
    """The rppd subcircuit that the corner's header brings in."""
    match = re.search(r"^\.lib\s+(\S*cornerRES\.lib)\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError("the header loads no cornerRES.lib section")
    library = pathlib.Path(match.group(1))
    section = _section(library.read_text(), match.group(2))
    included = re.findall(r"^\s*\.include\s+(\S+)", section, re.MULTILINE)
    for name in included:
        text = (library.parent / name).read_text()
        found = re.search(r"^\.subckt rppd .*?^\.ends rppd", text, re.MULTILINE | re.DOTALL)
        if found:
            return found.group(0)
    raise ValueError(f"no rppd subcircuit in section {match.group(2)} of {library}")


def split(subckt):
    """rppd with rc = 0 in its r3_cmc card and the contact resistances outside."""
    card = re.search(r"^\.model res_rppd r3_cmc$(.*?)(?=^[^+\s])", subckt + "\n.", re.MULTILINE | re.DOTALL)
    if card is None:
        raise ValueError("no r3_cmc card in rppd")
    rc = re.search(r"^\+rc=(\S+)", card.group(1), re.MULTILINE)
    tc1 = re.search(r"^\+tc1rc=(\S+)", card.group(1), re.MULTILINE)
    tc2 = re.search(r"^\+tc2rc=(\S+)", card.group(1), re.MULTILINE)
    device = re.search(r"^NR1 1 bn 2 dt res_rppd ", subckt, re.MULTILINE)
    if rc is None or tc1 is None or device is None:
        raise ValueError("rppd is not in the form this copy expects (NR1, rc, tc1rc)")
    tcs = f"tc1={tc1.group(1)}" + (f" tc2={tc2.group(1)}" if tc2 else "")

    text = subckt.replace(".subckt rppd ", f".subckt {NAME} ", 1)
    text = text.replace(".ends rppd", f".ends {NAME}")
    text = text.replace(".model res_rppd r3_cmc", f".model res_{NAME} r3_cmc", 1)
    text = re.sub(r"^\+rc=\S+", "+rc=0", text, count=1, flags=re.MULTILINE)
    contacts = f"RC1 1 i1 r={{{rc.group(1)}/m}} {tcs}\nRC2 i2 2 r={{{rc.group(1)}/m}} {tcs}\n"
    text = text.replace(device.group(0), contacts + f"NR1 i1 bn i2 dt res_{NAME} ", 1)
    return text


def use_split(netlist_text):
    """Instances of rppd in a netlist, pointed at the copy."""
    text, count = re.subn(r"^(X\S*(?: \S+){3}) rppd(?= )", rf"\1 {NAME}", netlist_text, flags=re.MULTILINE | re.IGNORECASE)
    return text, count

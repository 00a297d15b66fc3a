"""Simulation copies of two kit devices for the whole-modulator runs.

The whole-modulator transients stopped with "timestep too small" at clock edges, where Newton
iterates ran wild at nodes that carry no capacitance inside kit devices (doc/failures.md):
- rppd, whose r3_cmc device has an inner node behind each contact resistance. The copy is the
  kit's subcircuit of the corner in use with rc = 0 in its card and each contact resistance
  (rc, with tc1rc) as a plain resistor in series, so it gives the same resistance at every
  temperature and keeps the kit's mismatch terms.
- isolbox, whose well diodes carry series resistors of 50 to 500 kOhm. In operation the wells
  are reverse biased and pass femtoamps, so the copy drops those resistors and keeps every
  junction, capacitance and leakage term.
Both copies come from the library files that the corner's header loads.
"""

import pathlib
import re

RPPD = "rppd_split"
ISOLBOX = "isolbox_sim"


def _library(header_text, name):
    match = re.search(rf"^\.lib\s+(\S*{name}\.lib)\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise ValueError(f"the header loads no {name}.lib section")
    path = pathlib.Path(match.group(1))
    section = re.search(rf"^\.lib\s+{re.escape(match.group(2))}\s*$(.*?)^\.endl", path.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if section is None:
        raise ValueError(f"no section {match.group(2)} in {path}")
    included = re.findall(r"^\s*\.include\s+\"?([^\s\"]+)", section.group(1), re.MULTILINE)
    return [path.parent / name for name in included]


def _subckt(files, name):
    for path in files:
        found = re.search(rf"^\.subckt {name} .*?^\.ends {name}\b", path.read_text(), re.MULTILINE | re.DOTALL)
        if found:
            return found.group(0)
    raise ValueError(f"no {name} subcircuit in {', '.join(str(path) for path in files)}")


def kit_rppd(header_text):
    """The rppd subcircuit that the corner's header brings in."""
    return _subckt(_library(header_text, "cornerRES"), "rppd")


def kit_isolbox(header_text):
    """isolbox and the two diode subcircuits it instantiates, as the header brings them in."""
    files = _library(header_text, "cornerDIO")
    return [_subckt(files, name) for name in ("isolbox", "dpwdnw", "ddnwpsub")]


def split_rppd(subckt):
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

    text = subckt.replace(".subckt rppd ", f".subckt {RPPD} ", 1)
    text = text.replace(".ends rppd", f".ends {RPPD}")
    text = text.replace(".model res_rppd r3_cmc", f".model res_{RPPD} r3_cmc", 1)
    text = re.sub(r"^\+rc=\S+", "+rc=0", text, count=1, flags=re.MULTILINE)
    contacts = f"RC1 1 i1 r={{{rc.group(1)}/m}} {tcs}\nRC2 i2 2 r={{{rc.group(1)}/m}} {tcs}\n"
    return text.replace(device.group(0), contacts + f"NR1 i1 bn i2 dt res_{RPPD} ", 1)


def isolbox_without_rs(subckts):
    """The isolbox subcircuits renamed, with every diode series resistance removed."""
    isolbox, inner, outer = subckts
    if not re.search(r" dpwdnw l=", isolbox) or not re.search(r" ddnwpsub l=", isolbox):
        raise ValueError("isolbox is not in the form this copy expects (dpwdnw, ddnwpsub)")
    text = "\n".join((isolbox, inner, outer))
    removed = len(re.findall(r"^\+rs=\S+", text, re.MULTILINE))
    if removed == 0:
        raise ValueError("no series resistance in the isolbox diodes")
    text = re.sub(r"^\+rs=\S+\n", "", text, flags=re.MULTILINE)
    for name, copy in (("isolbox", ISOLBOX), ("dpwdnw", "dpwdnw_sim"), ("ddnwpsub", "ddnwpsub_sim")):
        text = re.sub(rf"^\.subckt {name} ", f".subckt {copy} ", text, flags=re.MULTILINE)
        text = re.sub(rf"^\.ends {name}\b", f".ends {copy}", text, flags=re.MULTILINE)
        text = re.sub(rf" {name} l=", f" {copy} l=", text)
    return text


def use_copies(netlist_text):
    """Instances of rppd and isolbox in a netlist, pointed at the copies, with their counts."""
    text, rppd = re.subn(r"^(X\S*(?: \S+){3}) rppd(?= )", rf"\1 {RPPD}", netlist_text,
                         flags=re.MULTILINE | re.IGNORECASE)
    text, isolbox = re.subn(r"^(X\S*(?: \S+){3}) isolbox(?= )", rf"\1 {ISOLBOX}", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    return text, rppd, isolbox


def copies(header_text):
    """Both copies as SPICE text, for the corner of this header."""
    return split_rppd(kit_rppd(header_text)) + "\n\n" + isolbox_without_rs(kit_isolbox(header_text)) + "\n"

"""Writes the probe block of tb/fold_rule.sp: a copy of every NMOS string of the folds and lpf_cmfb at V_GS = 0."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb" / "fold_rule.sp"
START = "* PROBES (written by python3 -m lpf.fold_rule; do not edit by hand)"
END = "* END OF PROBES"

# instance path in the bench, subcircuit, tag of its figures
INSTANCES = [
    ("xbq.xa", "lpf_stage_a", "a"),
    ("xbq.xb", "lpf_stage_b", "b"),
    ("xbq.xcma", "lpf_cmfb", "cma"),
    ("xbq.xcmb", "lpf_cmfb", "cmb"),
    ("xrep", "lpf_replica", "rep"),
    ("xcmr", "lpf_cmfb", "cmr"),
]
SWITCH_GATES = {"chb", "chop", "hb", "hold", "cal_rst", "rsb", "en", "pd", "pdb"}


def subcircuit(name):
    text = (ROOT / "netlist" / f"{name}.sp").read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(1).split(), match.group(2).splitlines()


def nmos_lines(lines):
    """(name, d, g, s, b, parameters) of every sg13_lv_nmos that is not a switch."""
    found = []
    for line in lines:
        words = line.split(";")[0].split()
        if len(words) < 6 or words[5] != "sg13_lv_nmos":
            continue
        name, d, g, s, b = words[:5]
        if g.lower() in SWITCH_GATES:
            continue
        found.append((name, d, g, s, b, " ".join(words[6:])))
    return found


def strings(ports, devices):
    """Series strings, bottom finger first: a finger whose source is an inner node that only the finger below
    (same gate) drives is stacked on it."""
    ports = {port.lower() for port in ports}
    touching = {}
    for device in devices:
        for node in (device[1], device[3]):
            touching.setdefault(node.lower(), []).append(device)
    below = {}
    for device in devices:
        node = device[3].lower()
        others = [other for other in touching.get(node, []) if other is not device]
        if node not in ports and len(others) == 1 and others[0][1].lower() == node and others[0][2] == device[2]:
            below[device[0]] = others[0]
    above = {lower[0]: upper for upper_name, lower in below.items() for upper in devices if upper[0] == upper_name}
    chains = []
    for device in devices:
        if device[0] in below:
            continue
        chain = [device]
        while chain[-1][0] in above:
            chain.append(above[chain[-1][0]])
        chains.append(chain)
    return chains


def probe_block():
    lines, ratios = [START], []
    for path, block, tag in INSTANCES:
        ports, body = subcircuit(block)
        for chain in strings(ports, nmos_lines(body)):
            bottom, top = chain[0], chain[-1]
            label = f"{tag}_{bottom[0].lower()}"
            def hier(name):
                if name in ports:
                    return PORT_NETS[tag][name]
                return f"{path}.{name}"
            drain, source, body_node = hier(top[1]), hier(bottom[3]), hier(bottom[4])
            lines += [f"ez{label}d z{label}d 0 {drain} 0 1", f"ez{label}s z{label}s 0 {source} 0 1",
                      f"ez{label}b z{label}b 0 {body_node} 0 1"]
            lower = f"z{label}s"
            for k, finger in enumerate(chain):
                upper = f"z{label}d" if k == len(chain) - 1 else f"z{label}_{k + 1}"
                lines.append(f"xz{label}_{k} {upper} z{label}s {lower} z{label}b sg13_lv_nmos {finger[5]}")
                lower = upper
            real = f"@n.{path}.{bottom[0].lower()}.nsg13_lv_nmos[ids]"
            copy = f"@n.xz{label}_0.nsg13_lv_nmos[ids]"
            ratios.append(f"let r_{label} = abs({real}) / abs({copy})")
    return lines + [END], ratios


# bench nets on the instances' ports
PORT_NETS = {
    "a": {"VDD": "VDD", "VSS": "VSS", "in_p": "inp", "in_n": "inn", "fb_p": "outp", "fb_n": "outn", "q_p": "xbq.v1p",
          "q_n": "xbq.v1n", "t_in": "t_in", "t_fb": "t_fb", "t_q": "t_q", "outp": "xbq.v1p", "outn": "xbq.v1n",
          "cmc": "xbq.cma", "ib_a": "ib_a", "vcm": "vcm", "pd": "pd"},
    "b": {"VDD": "VDD", "VSS": "VSS", "in_p": "xbq.v1p", "in_n": "xbq.v1n", "t_int": "t_int", "outp": "outp",
          "outn": "outn", "cmc": "xbq.cmb", "ib_b": "ib_b", "vcm": "vcm", "pd": "pd"},
    "cma": {"VDD": "VDD", "VSS": "VSS", "outp": "xbq.v1p", "outn": "xbq.v1n", "vrp": "vcm", "vrn": "vcm",
            "ctl": "xbq.cma", "ib": "ib_cma"},
    "cmb": {"VDD": "VDD", "VSS": "VSS", "outp": "outp", "outn": "outn", "vrp": "vcm", "vrn": "vcm", "ctl": "xbq.cmb",
            "ib": "ib_cmb"},
    "rep": {"VDD": "VDD", "VSS": "VSS", "cmc": "cmr", "ib_rep": "ib_rep", "capp": "capp", "capn": "capn"},
    "cmr": {"VDD": "VDD", "VSS": "VSS", "outp": "capp", "outn": "capn", "vrp": "refp", "vrn": "refn", "ctl": "cmr",
            "ib": "ib_cmr"},
}


def write(deck=DECK):
    text = deck.read_text()
    lines, ratios = probe_block()
    control = [f"{line}" for line in ratios]
    names = " ".join(line.split()[1] for line in ratios)
    block = "\n".join(lines) + "\n"
    text = re.sub(re.escape(START) + r".*?" + re.escape(END) + r"\n", lambda _: block, text, flags=re.S)
    text = re.sub(r"(\* RATIOS\n).*?(\* END OF RATIOS\n)",
                  lambda m: m.group(1) + "\n".join(control) + f"\nwrite fold_rule.raw {names}\n" + m.group(2),
                  text, flags=re.S)
    return text


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else DECK
    target.write_text(write(DECK))

"""MOS lines with the kit's junction estimate (0.34 um outer and 0.38 um shared diffusion)."""

import re


def mos(name, d, g, s, b, kind, w, l, note="", ng=1):
    w, l, ng = float(w), float(l), int(ng)
    finger = w / ng
    area = finger * (0.34 + (ng - 1) / 2 * 0.38)
    perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + 0.34 + (ng - 1) / 2 * 0.38)
    line = (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng} "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    return line + (f" ; {note}" if note else "")


def stack(name, d, g, s, b, kind, w, l, count, note="", tag=None, ng=1):
    """count fingers in series from s up to d; the inner nodes take the tag."""
    tag = tag or name[1:].lower()
    lines, lower = [], s
    for k in range(count):
        upper = d if k == count - 1 else f"{tag}_{k + 1}"
        suffix = chr(97 + k) if k < 26 else chr(97 + k // 26 - 1) + chr(97 + k % 26)
        lines.append(mos(f"{name}{suffix}", upper, g, lower, b, kind, w, l, note if k == 0 else "series finger", ng))
        lower = upper
    return lines


def expand(text):
    """Template lines 'M name d g s b n|p W L [ngN] [sN] ; note' become full MOS lines, sN a string of N in series."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^M (\S+) (\S+) (\S+) (\S+) (\S+) ([np]) (\S+) (\S+)(?: ng(\d+))?(?: s(\d+))? ; (.*)$", line)
        if match:
            name, d, g, s, b, kind, w, l, ng, series, note = match.groups()
            if series:
                out.extend(stack(name, d, g, s, b, kind + "mos", w, l, int(series), note, ng=int(ng or 1)))
            else:
                out.append(mos(name, d, g, s, b, kind + "mos", w, l, note, int(ng or 1)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"

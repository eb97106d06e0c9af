"""Threshold mismatch on every transistor of a netlist, for the benches' fixed-seed runs"""

import re

SIGMA_ONE_FIN = 0.02    # volts of threshold offset, one sigma, on a one-fin device
SEEDS = tuple(range(1, 11))

DEVICE = re.compile(r"^(N\S*\s+(?:\S+\s+){4}[np]mos_\w+\b.*?)\s*$", re.I)
FINS = re.compile(r"\bnfin\s*=\s*([0-9.]+)", re.I)


class MismatchError(Exception):
    pass


def with_mismatch(text, sigma=SIGMA_ONE_FIN):
    """Every transistor line gets delvtrand = agauss(0, sigma/sqrt(nfin), 1); ngspice draws a new value
    for each instance, from the deck's seed."""
    lines, count = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            if "delvtrand" in line.lower():
                raise MismatchError(f"already carries a threshold offset: {line}")
            fins = FINS.search(line)
            if not fins:
                raise MismatchError(f"a transistor with no nfin: {line}")
            line = (f"{match.group(1)} "
                    f"delvtrand={{agauss(0, {sigma:g}/sqrt({fins.group(1)}), 1)}}")
            count += 1
        elif re.match(r"^N\S*\s", line, re.I) and not line.startswith(("*", "+")):
            raise MismatchError(f"a device line that is not read as a transistor: {line}")
        lines.append(line)
    if count == 0:
        raise MismatchError("no transistor in the netlist")
    return "\n".join(lines) + "\n", count


def header_with_seed(text, seed):
    """The corner header with its seed line set to seed. ngspice keeps the first seed option it
    reads, so a seed line placed after the header would be ignored."""
    line = f".option seed={int(seed)}"
    pattern = re.compile(r"^\.options?\s+seed\s*=\s*\S+\s*$", re.I | re.M)
    if pattern.search(text):
        return pattern.sub(line, text, count=1)
    title, _, rest = text.partition("\n")
    return f"{title}\n{line}\n{rest}"

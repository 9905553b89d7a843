"""Junction areas and perimeters of MOS instances in hand-written SPICE.

The diffusion of each finger is taken 0.29 um long, with inner drains and sources shared
between fingers (the usual sky130 layout convention). `check` lists instances whose
ad/as/pd/ps are missing or off; `fix` rewrites them in place.
"""
import re
import sys
from pathlib import Path

DIFFUSION_UM = 0.29
MOS = re.compile(r"^(X\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sky130_fd_pr__[np]fet_\S+)(.*)$", re.I)
PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def junctions(width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION_UM,
        "as": sources * finger * DIFFUSION_UM,
        "pd": 2 * drains * (finger + DIFFUSION_UM),
        "ps": 2 * sources * (finger + DIFFUSION_UM),
    }


def instances(text):
    for number, line in enumerate(text.splitlines(), 1):
        match = MOS.match(line.strip())
        if match:
            params = dict((k.lower(), v) for k, v in PARAM.findall(match.group(4)))
            yield number, line, match, params


def expected(params):
    width = float(params["w"])
    fingers = int(float(params.get("nf", 1)))
    return junctions(width, fingers)


def problems(path):
    found = []
    for number, line, match, params in instances(Path(path).read_text()):
        if "w" not in params:
            found.append((number, match.group(1), "no width"))
            continue
        want = expected(params)
        for key, value in want.items():
            if key not in params:
                found.append((number, match.group(1), f"{key} missing"))
            elif abs(float(params[key]) - value) > 0.01 * value + 1e-3:
                found.append((number, match.group(1), f"{key}={params[key]}, expected {value:.3g}"))
    return found


def fix(path):
    lines = Path(path).read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        match = MOS.match(line.strip())
        if not match:
            continue
        params = dict((k.lower(), v) for k, v in PARAM.findall(match.group(4)))
        if "w" not in params:
            continue
        want = expected(params)
        comment = ""
        body = match.group(4)
        if ";" in body:
            body, comment = body.split(";", 1)
            comment = " ;" + comment
        kept = [f"{k}={v}" for k, v in PARAM.findall(body) if k.lower() not in want]
        new = " ".join(kept + [f"{k}={v:.4g}" for k, v in want.items()])
        ending = "\n" if line.endswith("\n") else ""
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {new}{comment}{ending}"
    Path(path).write_text("".join(lines))


if __name__ == "__main__":
    command, files = sys.argv[1], sys.argv[2:]
    if command == "fix":
        for name in files:
            fix(name)
    bad = [(name, *p) for name in files for p in problems(name)]
    for name, number, device, what in bad:
        print(f"{name}:{number}: {device}: {what}")
    sys.exit(1 if bad else 0)

"""In-band input-referred noise from ngspice's per-device noise summary, weighted by where each term goes."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^inoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
DUTY = 0.5

# flicker generator of a MOSFET (PSP), an rppd body and a plain resistor
FLICKER_SUFFIXES = ("flicker", "body 1/f noise", "1overf")


class NoiseError(ValueError):
    """The noise summary is missing or cannot be read."""


def gated_weights(duty=DUTY):
    """Power weights (white, flicker) of a noise current gated by a return-to-zero pulse of this duty."""
    # White noise keeps its density for a fraction d of the time. Flicker is slow against the clock,
    # so the pulse scales it in amplitude and it counts at d squared.
    if not 0 < duty <= 1:
        raise NoiseError(f"duty must lie in (0, 1], got {duty!r}")
    return duty, duty**2


def read_summary(text):
    """Return the total and a dict of every inoise_total_* line, in V rms."""
    total = None
    entries = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group("value"))
        except ValueError:
            raise NoiseError(f"not a number in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"bad noise value in {line.strip()!r}")
        name = match.group("name")
        if name is None:
            total = value
        elif name in entries:
            # PSP lists some generators twice, the first at zero
            entries[name] = max(entries[name], value)
        else:
            entries[name] = value
    if total is None or not entries:
        raise NoiseError("no per-device noise summary in the log")
    return total, entries


def split_devices(entries):
    """Return {device: (total, flicker)} from each device's total line and its flicker line."""
    devices = {}
    generators = {}
    for name in sorted(entries, key=len):
        owner = next((device for device in devices if name.startswith(device + "_")), None)
        if owner is None:
            devices[name] = entries[name]
            generators[name] = {}
        else:
            generators[owner][name[len(owner) + 1:]] = entries[name]

    split = {}
    for device, total in devices.items():
        flicker = [generators[device][suffix] for suffix in FLICKER_SUFFIXES if suffix in generators[device]]
        if len(flicker) != 1:
            raise NoiseError(f"{device} has {len(flicker)} flicker lines, expected one")
        if flicker[0] > total * (1 + 1e-6):
            raise NoiseError(f"{device}: flicker {flicker[0]:.4g} V exceeds its total {total:.4g} V")
        split[device] = (total, flicker[0])
    return split


def instance_path(device):
    """Instance path of a device, such as xint1.xota.xm1 for n.xint1.xota.xm1.nsg13_lv_nmos."""
    parts = device.split(".")
    if parts[0] in ("n", "r") and len(parts) > 2:
        parts = parts[1:-1]
    return ".".join(parts)


def under(path, prefixes):
    """True if the instance path is one of the prefixes or lies below one."""
    return any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)


def weighted_power(total, flicker, rule, duty=DUTY):
    """Power that a device adds in band: in full, gated by the DAC pulse, or none (a bench part)."""
    if rule == "full":
        return total**2
    if rule == "gated":
        white_weight, flicker_weight = gated_weights(duty)
        return white_weight * (total**2 - flicker**2) + flicker_weight * flicker**2
    return 0.0


def inband_noise(total, devices, full, gated, duty=DUTY):
    """Weight every device by its rule and add in power; return rms and {path: (total, flicker, rule, power)}."""
    check = math.sqrt(sum(value**2 for value, _ in devices.values()))
    if not math.isclose(check, total, rel_tol=0.01):
        raise NoiseError(f"device terms add up to {check:.4g} V but the total is {total:.4g} V")
    overlap = {a for a in full for b in gated if under(a, {b}) or under(b, {a})}
    if overlap:
        raise NoiseError(f"instances named both in full and gated: {sorted(overlap)}")

    terms = {}
    for device, (value, flicker) in devices.items():
        path = instance_path(device)
        rule = "full" if under(path, full) else "gated" if under(path, gated) else "bench"
        terms[path] = (value, flicker, rule, weighted_power(value, flicker, rule, duty))
    for prefix in set(full) | set(gated):
        if not any(under(path, {prefix}) for path in terms):
            raise NoiseError(f"no noise from {prefix}")
    return math.sqrt(sum(term[3] for term in terms.values())), terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", nargs="+", required=True, help="instances whose noise counts in full")
    parser.add_argument("--gated", nargs="*", default=[], help="instances whose noise the DAC pulse gates")
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)

    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.log
    try:
        if not log.is_file():
            raise NoiseError(f"no log {log}")
        total, entries = read_summary(log.read_text(errors="replace"))
        rms, terms = inband_noise(total, split_devices(entries), set(args.full), set(args.gated))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # contributors, largest weighted term first
    for path, (value, flicker, rule, power) in sorted(terms.items(), key=lambda item: -item[1][3]):
        how = {"full": "in full", "gated": "gated"}.get(rule, "bench part, not counted")
        print(f"contributor {path}: {value * 1e6:.2f} uVrms, flicker {flicker * 1e6:.2f}, "
              f"{how}, {math.sqrt(power) * 1e6:.2f} uVrms counted")

    # subtotals by top instance
    blocks = {}
    for path, term in terms.items():
        blocks.setdefault(path.split(".")[0], []).append(term[3])
    for block, powers in sorted(blocks.items(), key=lambda item: -sum(item[1])):
        if sum(powers) > 0:
            print(f"block {block}: {math.sqrt(sum(powers)) * 1e6:.2f} uVrms counted")

    flicker_power = sum(weighted_power(t[1], t[1], t[2]) for t in terms.values())
    print(f"inband_flicker_uvrms = {math.sqrt(flicker_power) * 1e6:.3f}")
    print(f"inband_white_uvrms = {math.sqrt(max(rms**2 - flicker_power, 0.0)) * 1e6:.3f}")
    print(f"inband_uvrms = {rms * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

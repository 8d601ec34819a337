#!/usr/bin/env python3
"""Configuration for the range crossings"""
# Writes a copy of the locked limits with the crossing corners in place of the
# locked three, and a copy of the project's configuration that includes it.
# Both go under build/, because CI runs every configuration in signoff/.
import re
import sys
from pathlib import Path

CROSSINGS = [
    # name, process, vdd, temp, passives, vin_cm
    ("ss_cold_lo_bcs", "ss", 1.08, -40, "bcs", 0.2),
    ("ff_hot_lo_bcs", "ff", 1.08, 125, "bcs", 0.0),
    ("ff_hot_lo_wcs", "ff", 1.08, 125, "wcs", 0.2),
    ("ss_hot_lo_wcs", "ss", 1.08, 125, "wcs", 0.2),
    ("ff_cold_hi_wcs", "ff", 1.32, -40, "wcs", 0.0),
    ("ss_cold_hi_bcs", "ss", 1.32, -40, "bcs", 0.0),
]


def corner_tables():
    tables = []
    for name, process, vdd, temp, passives, vin_cm in CROSSINGS:
        tables.append('[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %g\ntemp = %d\n'
                      'res = "%s"\ncap = "%s"\nhbt = "%s"\nparams = {vin_cm = %g}\n'
                      % (name, process, vdd, temp, passives, passives, passives, vin_cm))
    return "\n".join(tables)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    out.mkdir(parents=True, exist_ok=True)

    # Swap the corners and drop the rows' own corner lists
    limits = Path("signoff/skashunt.limits.toml").read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", limits)
    kept = [block for block in blocks if not block.startswith("[[corner]]")]
    kept = [re.sub(r"(?m)^(corners|reason) = .*\n", "", block) for block in kept]
    kept.insert(1, corner_tables() + "\n")
    (out / "skashunt.limits.toml").write_text("".join(kept))

    # Point a copy of the configuration at it
    config = Path("signoff/skashunt.toml").read_text()
    config = config.replace('include = "signoff/skashunt.limits.toml"',
                            'include = "%s/skashunt.limits.toml"' % out)
    config = re.sub(r"(?m)^(corners|reason) = .*\n", "", config)
    (out / "skashunt.toml").write_text(config)
    print("wrote %s/skashunt.toml with %d crossing corners" % (out, len(CROSSINGS)))


if __name__ == "__main__":
    main()

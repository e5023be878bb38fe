from pathlib import Path

COLUMNS = ("v-sweep", "v(vcasc)", "v(out)", "i(vsense)", "i(vin)", "v(in)")
INPUT = 1e-6  # A
FLAT = 0.05
V_IN = 1.24  # V


def line(values):
    return " ".join(f"{value:.12e}" for value in values)


def write(folder, deviations):
    """wrdata tables of a Vout sweep whose ratio departs from 1/20 by the given fractions at each VCASC.

    deviations maps VCASC to signed fractions at Vout spread evenly from 0.8 to 1.9 V."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = " ".join(COLUMNS)
    sweep = [header]
    flat = [header]
    for vcasc, fractions in deviations.items():
        steps = max(len(fractions) - 1, 1)
        for step, fraction in enumerate(fractions):
            vout = 0.8 + 1.1 * step / steps
            sweep.append(line((vout, vcasc, vout, INPUT * FLAT * (1 + fraction), INPUT, V_IN + vcasc / 1000)))
        v_in = V_IN + vcasc / 1000
        flat.append(line((vcasc, vcasc, v_in, INPUT * FLAT, INPUT, v_in)))
    (folder / "vcasc_sweep.txt").write_text("\n".join(sweep) + "\n")
    (folder / "vcasc_flat.txt").write_text("\n".join(flat) + "\n")
    return folder

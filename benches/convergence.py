# ----------------------------------------------------------------------------
# convergence.py    Integration step of the cancel transient
# ----------------------------------------------------------------------------

import sys

from becanto import deck, measure, spice, trim
from benches import cancel

SETTLE = 40e-9
OFFSET = (2, 1)

# (method, largest step); the first is the reference, and the cancel
# bench's own setting is among them
SETTINGS = (("trap", 1e-12), ("trap", 2e-12), ("trap", cancel.MAX_STEP), ("trap", 10e-12),
            ("gear", 2e-12), ("gear", 5e-12), ("gear", 10e-12), ("gear", 20e-12))


def setting_name(method, step):
    return f"{method}_{step * 1e12:g}ps".replace(".", "p")


def forced_transient(method, step):
    """Transient at fixed codes, with the load voltage written out."""
    return "\n".join([
        ".control",
        "set num_threads=1",
        f"option method={method}",
        f"tran {min(step, 5e-12):g} {SETTLE + cancel.CLOCK + 1e-9:g} 0 {step:g}",
        "let vo = v(outp) - v(outn)",
        "wrdata forced.txt vo",
        ".endc", ".end", ""])


def main():
    folder, vdd, _, header, netlist = spice.setting()
    phase = deck.CANCEL_PHASE_DEG

    # AC optimum, then a code where the search typically ends
    trim_text = trim.phase_netlist(header, netlist, folder, phase)
    optimum, _ = trim.trim(trim.evaluator(trim_text, folder, "convergence_trim", vdd))
    code = (trim.clamp(optimum[0] + OFFSET[0]), trim.clamp(optimum[1] + OFFSET[1]))
    ac = trim.residuals([code], trim_text, folder, "convergence_ac", vdd)[0]
    ac_power = abs(ac) ** 2 / (2 * deck.LOAD_OHM)

    # Same code in the transient, method by method
    rows = []
    for setting in SETTINGS:
        text = (deck.preamble("convergence transient", header, netlist, folder) +
                deck.fixture(phase, deck.code_levels(*code)) + forced_transient(*setting))
        name = setting_name(*setting)
        spice.run(text, folder, f"convergence_{name}", timeout=spice.TRANSIENT_TIMEOUT)
        time, vo = spice.columns(folder / "forced.txt", 1)
        power = measure.tone_power(time, vo, deck.F_TX, SETTLE, SETTLE + cancel.CLOCK, deck.LOAD_OHM)
        rows.append((name, power))

    reference = rows[0][1]
    print(f"code_i = {code[0]}")
    print(f"code_q = {code[1]}")
    print(f"ac_power_w = {ac_power:.4e}")
    for name, power in rows:
        print(f"{name}_error_db = {measure.db_ratio(power, reference):.3f}")
    print(f"ac_error_db = {measure.db_ratio(ac_power, reference):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_values  # noqa: E402

CODES = range(8)
TRIMS = range(16)
UNTRIMMED = 8
TRIM_AT = (27.0, 3.3)
HELD_AT = [(-40.0, 3.0), (-40.0, 3.6), (125.0, 3.0), (125.0, 3.6)]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


# GAIN STAGE WITH ITS SWITCH GATE
# vsw from switch_gate, the d gates through degeneration_driver on vsw and k
# through switch_driver on VDD, as the macro wires them. The detector's input
# is its 150 fF. Each block takes 10 uA into its own diode, as the bias block
# gives: with the bias block in place every operating point needed ngspice's
# transient fallback, and vsw moved by 5 mV at typical.
STAGE = """
* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Iib_input 0 ib_input 10u
Iib_core 0 ib_core 10u
Iib_switch_gate 0 ib_switch_gate 10u

* SOURCE, 500 OHM A SIDE
Vin vin 0 dc 0 ac 1
Esp sp 0 vin 0 0.5
Esn sn 0 vin 0 -0.5
Rsp sp inp 500
Rsn sn inn 500

* GAIN STAGE
Xin vdd 0 inp inn gp gn ib_input en hr input_bias
Cdp gp 0 150f
Cdn gn 0 150f
Xcore vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ib_core en vsw pga_core
Clp outp 0 150f
Cln outn 0 150f
Xgate vdd 0 hr ib_switch_gate en enb t3 t2 t1 t0 t3b t2b t1b t0b vsw switch_gate
Xdrvd vsw 0 d0 d1 d2 sd0 sd1 sd2 degeneration_driver
Xdrvk vdd 0 k sk skb switch_driver

* CODE AND TRIM, STATIC LEVELS AT VDD
.param k=0 d0=0 d1=0 d2=0 t3=1 t2=0 t1=0 t0=0
Vk k 0 {k*vdd}
Vd0 d0 0 {d0*vdd}
Vd1 d1 0 {d1*vdd}
Vd2 d2 0 {d2*vdd}
Vt3 t3 0 {t3*vdd}
Vt2 t2 0 {t2*vdd}
Vt1 t1 0 {t1*vdd}
Vt0 t0 0 {t0*vdd}
Vt3b t3b 0 {(1-t3)*vdd}
Vt2b t2b 0 {(1-t2)*vdd}
Vt1b t1b 0 {(1-t1)*vdd}
Vt0b t0b 0 {(1-t0)*vdd}

* STARTING POINT
* Without these some operating points fell to ngspice's transient fallback.
.nodeset v(vsw)=1.9 v(xgate.bot)=0.42 v(xgate.of)=0.85 v(xgate.o1)=2.4 v(hr)=0.5
.options rshunt=1e12 itl1=400
"""


def code_bits(code):
    level = code // 2
    return {"k": code % 2, "d0": int(level > 0), "d1": int(level > 1), "d2": int(level > 2)}


def trim_bits(trim):
    return {f"t{bit}": (trim >> bit) & 1 for bit in range(4)}


class Run:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff")
        except OSError as error:
            raise BenchError(f"the corner's header cannot be read: {error}")
        for pattern in (r"(?m)^\.temp\s", r"(?m)^\.param vdd="):
            if not re.search(pattern, self.header):
                raise BenchError(f"the corner's header has no line {pattern[4:]}")
        osdi = kit / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def gains(self, name, temp, vdd, points):
        """Gain at 71 MHz in dB for each (trim, code) point, at one temperature and supply."""
        header = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", self.header)
        header = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", header)
        (self.folder / f"{name}_header.spice").write_text(header)
        control = []
        for trim, code in points:
            settings = trim_bits(trim) | code_bits(code)
            control += [f"alterparam {key} = {value}" for key, value in settings.items()]
            control += ["reset", "ac lin 1 71e6 71e6", f"let gain_t{trim}_c{code} = db(v(outp) - v(outn))",
                        f'echo "gain_t{trim}_c{code} = $&gain_t{trim}_c{code}"']
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"Gain stage at {temp:g} C and {vdd:g} V, every code and trim asked for\n"
                        f".include {name}_header.spice\n.include {self.netlist}\n{STAGE}\n"
                        ".control\nsave outp outn\n" + "\n".join(control) + "\n.endc\n.end\n")
        # Warnings go to a file of their own, since ngspice can write one into
        # the middle of an echoed figure.
        log, warnings = self.folder / f"{name}.log", self.folder / f"{name}.err"
        with open(log, "w") as out, open(warnings, "w") as err:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=err)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
        for line in text.splitlines() + warnings.read_text(errors="replace").splitlines():
            if re.match(r"^\s*(Error|error)\b", line) or "simulation(s) aborted" in line:
                raise BenchError(f"{deck.name}: {line.strip()}")
            if "Transient op started" in line:
                raise BenchError(f"{deck.name}: the operating point needed the transient fallback")
        names = [f"gain_t{trim}_c{code}" for trim, code in points]
        values = read_values(text, names)
        return {(trim, code): values[f"gain_t{trim}_c{code}"] for trim, code in points}


# FIGURES
def gain(gains, trim, code):
    try:
        return gains[trim, code]
    except KeyError:
        raise BenchError(f"no gain for trim {trim}, code {code}") from None


def errors_db(gains, trim):
    """Each code's gain less its nominal 3 dB times the code."""
    return [gain(gains, trim, code) - 3.0 * code for code in CODES]


def complete(gains):
    """Trim codes for which every gain code was run."""
    return [trim for trim in TRIMS if all((trim, code) in gains for code in CODES)]


def pick_trim(gains):
    """Of the trims run on every code, the one whose worst code error is least; the lower code on a tie."""
    trims = complete(gains)
    if not trims:
        raise BenchError("no trim code was run on every gain code")
    return min(trims, key=lambda trim: (max(abs(error) for error in errors_db(gains, trim)), trim))


def predict_trim(gains, probes):
    """The trim whose worst error is least, from every code untrimmed and the probe codes at trims 0 and 15:
    every code is taken to move by the probes' mean shift, linear on each side of the untrimmed code."""

    def shift(trim):
        end = 0 if trim <= UNTRIMMED else TRIMS[-1]
        share = (trim - UNTRIMMED) / (end - UNTRIMMED) if trim != UNTRIMMED else 0.0
        return share * sum(gain(gains, end, code) - gain(gains, UNTRIMMED, code) for code in probes) / len(probes)

    untrimmed = errors_db(gains, UNTRIMMED)
    return min(TRIMS, key=lambda trim: (max(abs(error + shift(trim)) for error in untrimmed), trim))


def trim_steps(gains, codes):
    """Largest step between adjacent trim codes, the least reach either side of the untrimmed code, and
    whether every code's gain moves one way over the whole trim."""
    step, low, high, direction = 0.0, None, None, None
    monotonic = True
    for code in codes:
        column = [gain(gains, trim, code) for trim in TRIMS]
        moves = [right - left for left, right in zip(column, column[1:])]
        step = max(step, max(abs(move) for move in moves))
        sign = 1 if moves[0] > 0 else -1
        if direction is None:
            direction = sign
        if any(move * direction <= 0 for move in moves):
            monotonic = False
        below = abs(column[UNTRIMMED] - column[0])
        above = abs(column[-1] - column[UNTRIMMED])
        low = below if low is None else min(low, below)
        high = above if high is None else min(high, above)
    return step, low, high, monotonic


def main():
    if len(sys.argv) != 1:
        print("usage: trim.py (run through signoff)", file=sys.stderr)
        return 2
    try:
        run = Run()

        # TRIM AT THE CORNER ITSELF
        # Every trim code on the lowest and highest gain codes, every gain code untrimmed
        ends = [0, CODES[-1]]
        points = [(trim, code) for trim in TRIMS for code in ends]
        points += [(UNTRIMMED, code) for code in CODES if code not in ends]
        own = run.gains("corner", run.temp, run.vdd, points)
        step, low, high, monotonic = trim_steps(own, ends)
        untrimmed = errors_db(own, UNTRIMMED)
        for code in CODES:
            print(f"untrimmed_code{code}_db = {own[UNTRIMMED, code]:.4f}")
        print(f"untrimmed_error_db = {max(abs(error) for error in untrimmed):.4f}")
        print(f"trim_step_db = {step:.4f}")
        print(f"trim_range_db = {min(low, high):.4f}")
        print(f"trim_range_below_db = {low:.4f}")
        print(f"trim_range_above_db = {high:.4f}")
        print(f"trim_monotonic = {int(monotonic)}")

        # TRIM CODE CHOSEN AT 27 C AND 3.3 V
        # Every code untrimmed and the end codes at both ends of the trim give
        # the estimate, as a tester would take it, and the chosen code is run.
        points = [(UNTRIMMED, code) for code in CODES] + [(trim, code) for trim in (0, TRIMS[-1]) for code in ends]
        at_trim = run.gains("trim_search", *TRIM_AT, points)
        chosen = predict_trim(at_trim, ends)
        if chosen != UNTRIMMED:
            at_trim |= run.gains("trim_chosen", *TRIM_AT, [(chosen, code) for code in CODES])
        print(f"trim_code = {chosen}")
        worst = max(abs(error) for error in errors_db(at_trim, chosen))

        # HELD OVER TEMPERATURE AND SUPPLY
        for index, (temp, vdd) in enumerate(HELD_AT):
            held = run.gains(f"held{index}", temp, vdd, [(chosen, code) for code in CODES])
            errors = errors_db(held, chosen)
            print(f"held{index}_error_db = {max(errors, key=abs):.4f}")
            worst = max(worst, max(abs(error) for error in errors))
        print(f"trimmed_error_db = {worst:.4f}")
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

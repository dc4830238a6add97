import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, extremes, pooled_sigma, read_table, read_values,  # noqa: E402
                     settling_time_constant, worst_error_db)

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
TAPS = range(7)
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Detector staircase: source EMF levels in Vpp and how long each is held.
# The first is the wake-up, and is still settling when it ends; the next two
# give the attack and decay, and the rest lie where the taps trip.
DETECTOR_LEVELS = [
    (0.036, 1000e-9), (0.400, 600e-9), (0.030, 800e-9), (0.036, 400e-9),
    (0.0424, 400e-9), (0.0599, 400e-9), (0.0846, 400e-9), (0.1195, 400e-9),
    (0.1688, 400e-9), (0.2384, 400e-9), (0.3368, 400e-9), (0.450, 400e-9),
]

# Whole-macro levels: 36 mVpp from power-down release, the two levels either
# side of the model's lowest rising trip, then 142 and 400 mVpp.
TRIP_OFFSET_DB = 0.5
MACRO_HOLDS_NS = [1600, 1000, 1000, 700, 700]
WINDOW_NS = 250


class BenchError(Exception):
    pass


class Run:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff")
        osdi = self.kit / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / name}" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def spice(self, name, title, body, required):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}); see {log}")
        for line in text.splitlines():
            if re.match(r"^\s*(Error|error)\b", line) or "simulation(s) aborted" in line:
                raise BenchError(f"{deck.name}: {line.strip()}")
            # a node that only the transient fallback defines is floating
            if "Transient op started" in line:
                raise BenchError(f"{deck.name}: the operating point needed the transient fallback")
        return read_values(text, required)

    def verilog(self, name, sources):
        binary = self.folder / name
        result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed on {name}: {result.stderr.strip()}")
        return binary

    def model(self, binary, figures, arguments, log_name):
        result = subprocess.run(["vvp", "-n", str(binary), f"+figures={figures}"] + arguments,
                                cwd=self.folder, capture_output=True, text=True)
        (self.folder / log_name).write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "done" not in result.stdout.split():
            raise BenchError(f"the model run {log_name} failed")
        return result.stdout


# FRONT END
# The input coupling, gain stage and detector as the macro wires them: the
# bench drives en, clear and the code nodes. Each block takes
# 10 uA into its own diode, as the bias block gives. The bias block is left
# out because it also rests at zero current, which leaves the operating point
# of an enabled front end to the transient fallback.
def front_end(with_core):
    parts = ["""
* SUPPLIES AND INPUT COUPLING
Vdd vdd 0 {vdd}
Iib_input 0 ib_input 10u
Xin vdd 0 inp inn gp gn ib_input en hr input_bias
"""]
    if with_core:
        parts.append("""
* GAIN STAGE
* vsw from switch_gate at trim 1000, the d gates through degeneration_driver
* on vsw and k through switch_driver on VDD, as the macro drives them
Iib_core 0 ib_core 10u
Iib_switch_gate 0 ib_switch_gate 10u
Venb enb 0 0
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Xgate vdd 0 hr ib_switch_gate en enb trim_high trim_low trim_low trim_low trim_low trim_high trim_high trim_high vsw switch_gate
Xcore vdd 0 gp gn outp outn sd0 sd1 sd2 sk skb ib_core en vsw pga_core
Xdrvd vsw 0 d0 d1 d2 sd0 sd1 sd2 degeneration_driver
Xdrvk vdd 0 k sk skb switch_driver
Cop outp 0 150f
Con outn 0 150f
""")
    parts.append("""
* DETECTOR
Iib_detector 0 ib_detector 10u
Xdet vdd 0 gp gn vhold clear ib_detector en detector
""")
    return "".join(parts)


def code_bits(code):
    level = code // 2
    return {"k": code % 2, "d0": int(level > 0), "d1": int(level > 1), "d2": int(level > 2)}


# GAIN, COUPLING AND NOISE
def small_signal(run):
    body = f"""{front_end(with_core=True)}
Ven en 0 {{vdd}}
Vclear clear 0 0
Cthresholds vhold 0 240f

* SOURCE, 500 OHM A SIDE
* The source resistors keep their impedance but not their noise.
Vin vin 0 dc 0 ac 1
Esp sp 0 vin 0 0.5
Esn sn 0 vin 0 -0.5
Rsp sp inp 500 noisy=0
Rsn sn inn 500 noisy=0

* GAIN CODE
.param k=0 d0=0 d1=0 d2=0
Vd0 d0 0 {{d0*vdd}}
Vd1 d1 0 {{d1*vdd}}
Vd2 d2 0 {{d2*vdd}}
Vk k 0 {{k*vdd}}

.control
save outp outn gp gn
"""
    required = []
    for code in CODES:
        bits = code_bits(code)
        body += "".join(f"alterparam {name} = {value}\n" for name, value in bits.items())
        body += f"""reset
ac dec 50 1Meg 3G
let gain_db = db(v(outp) - v(outn))
let coupling_db = db(v(gp) - v(gn))
meas ac code{code}_gain_db find gain_db at=71e6
meas ac code{code}_coupling_db find coupling_db at=71e6
* -3 dB against the passband gain at 10 MHz, as in the gain bench
meas ac code{code}_passband_db find gain_db at=10e6
let edge = code{code}_passband_db - 3
meas ac f3 when gain_db=edge cross=last
let code{code}_bw_mhz = f3/1e6
echo "code{code}_gain_db = $&code{code}_gain_db"
echo "code{code}_coupling_db = $&code{code}_coupling_db"
echo "code{code}_bw_mhz = $&code{code}_bw_mhz"
"""
        required += [f"code{code}_gain_db", f"code{code}_coupling_db", f"code{code}_bw_mhz"]
    body += """noise v(outp,outn) vin lin 3 70e6 72e6
setplot previous
let input_nv = inoise_spectrum[1]*1e9
echo "input_nv = $&input_nv"
.endc"""
    required.append("input_nv")
    return run.spice("small_signal", "Model figures: gain, bandwidth, input coupling and noise of each code", body, required)


# DETECTOR
def detector(run):
    points = []
    time = 0.0
    for level, hold in DETECTOR_LEVELS:
        points.append(f"{time + 1e-9:.6g} {level:g} {time + hold:.6g} {level:g}")
        time += hold
    end = time
    measures = []
    required = []
    time = 0.0
    for index, (level, hold) in enumerate(DETECTOR_LEVELS):
        time += hold
        measures.append(f"""meas tran hold{index}_v avg vhold from={time - 10 / 71e6 - 2e-9:.6g} to={time - 2e-9:.6g}
meas tran input{index}_vpp pp input from={time - 5 / 71e6 - 2e-9:.6g} to={time - 2e-9:.6g}
echo "hold{index}_v = $&hold{index}_v"
echo "input{index}_vpp = $&input{index}_vpp"
""")
        required += [f"hold{index}_v", f"input{index}_vpp"]
    body = f"""{front_end(with_core=False)}
* COMPARATOR INPUTS
* Their gates stand in as a capacitor. With the comparators in place the
* run took 3.6 times as long at typical and read within 0.04 dB.
Cthresholds vhold 0 240f

* WAKE-UP
* From power-down, where the operating point is defined, as the sequencer
* does it: release at 20 ns and the hold cleared until count 8.
Ven en 0 pwl(0 0 20n 0 21n {{vdd}})
Vclear clear 0 pwl(0 {{vdd}} 300n {{vdd}} 301n 0)

* SOURCE, 500 OHM A SIDE
Vamp amp 0 pwl(0 {DETECTOR_LEVELS[0][0]:g} {' '.join(points)})
Bsrcp srcp 0 V={{vdd/2 + v(amp)/4*sin(2*pi*71e6*time)}}
Bsrcn srcn 0 V={{vdd/2 - v(amp)/4*sin(2*pi*71e6*time)}}
Rsp srcp inp 500
Rsn srcn inn 500

.control
save vhold xdet.hold gp gn
tran 1n {end:.6g} 0 0.1n
let input = v(gp) - v(gn)
{''.join(measures)}
linearize v(xdet.hold) v(vhold)
wrdata detector_wave.txt v(xdet.hold) v(vhold)
.endc"""
    values = run.spice("detector", "Model figures: detector transfer and time constants", body, required)
    rows = read_table((run.folder / "detector_wave.txt").read_text(), 4)
    time = [row[0] for row in rows]
    hold = [row[1] for row in rows]
    vhold = [row[3] for row in rows]
    return values, time, hold, vhold


def detector_figures(values, time, hold, vhold):
    # level 0 settles at 36 mVpp, level 1 is the attack to 400 mVpp and level 2
    # the decay to 30 mVpp
    t_attack = DETECTOR_LEVELS[0][1]
    t_decay = t_attack + DETECTOR_LEVELS[1][1]
    t_end = t_decay + DETECTOR_LEVELS[2][1]
    low, high, lowest = values["hold0_v"], values["hold1_v"], values["hold2_v"]
    attack_hold = settling_time_constant(time, hold, t_attack, t_decay, low, high)
    attack_total = settling_time_constant(time, vhold, t_attack, t_decay, low, high)
    decay_hold = settling_time_constant(time, hold, t_decay, t_end, high, lowest)
    decay_total = settling_time_constant(time, vhold, t_decay, t_end, high, lowest)
    filter_s = 0.5 * ((attack_total - attack_hold) + (decay_total - decay_hold))
    if filter_s <= 0:
        raise BenchError("the ripple filter shows no delay")
    table = sorted((values[f"input{index}_vpp"], values[f"hold{index}_v"]) for index in range(1, len(DETECTOR_LEVELS)))
    for (left, _), (right, _) in zip(table, table[1:]):
        if right <= left:
            raise BenchError("detector input levels are not distinct")
    return {
        "tau_attack_ns": attack_hold * 1e9,
        "tau_decay_ns": decay_hold * 1e9,
        "tau_filter_ns": filter_s * 1e9,
        "table": table,
    }


# THRESHOLDS
def ladder(run):
    body = """
* REFERENCE AND LADDER
* No load is placed, since the comparator gates draw no DC current.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vref vref_src 0 1.2
Rref vref_src vref 100
Xladder vref 0 en t0 t1 t2 t3 t4 t5 t6 ladder

.control
op
""" + "".join(f"let tap{tap}_v = v(t{tap})\necho \"tap{tap}_v = $&tap{tap}_v\"\n" for tap in TAPS) + ".endc"
    return run.spice("ladder", "Model figures: ladder taps from the 1.2 V reference", body,
                     [f"tap{tap}_v" for tap in TAPS])


def comparators(run, per_tap, taps):
    instances = []
    names = []
    for tap in TAPS:
        instances.append(f"Vthreshold{tap} threshold{tap} 0 {taps[f'tap{tap}_v']:.6g}")
        instances.append(f"Vramp{tap} inp{tap} threshold{tap} pwl(0 -10m 5u 10m 10u -10m)")
        for index in range(per_tap):
            name = f"{tap}_{index}"
            names.append((tap, name))
            instances.append(f"""Rtap{name} threshold{tap} inm{name} 29k
Ibias{name} vdd ib{name} 10u
Xc{name} vdd 0 inp{tap} inm{name} out{name} ib{name} en comparator
Cload{name} out{name} 0 20f""")
    measures = []
    required = []
    for tap, name in names:
        measures.append(f"""meas tran t_up when v(out{name})=v(half) rise=1
meas tran t_down when v(out{name})=v(half) fall=1
meas tran up_v find v(inp{tap}) at=t_up
meas tran down_v find v(inp{tap}) at=t_down
let up{name}_v = up_v - {taps[f'tap{tap}_v']:.6g}
let down{name}_v = down_v - {taps[f'tap{tap}_v']:.6g}
echo "up{name}_v = $&up{name}_v"
echo "down{name}_v = $&down{name}_v"
""")
        required += [f"up{name}_v", f"down{name}_v"]
    body = """
* SUPPLIES
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Rtop vdd half 100k
Rbottom half 0 100k

* INSTANCES ON EACH TAP
* Each tap's own voltage from the ladder run, with an input ramp of 4 mV/us
* up and down across it. The delay widens each trip by about 0.13 mV at
* typical (0.01 dB at t0). Each instance sees its tap through the ladder's
* highest source resistance.
""" + "\n".join(instances) + """

* DELAY, 10 MV EITHER SIDE OF T0
Vedge step threshold0 pwl(0 -10m 11u -10m 11.001u 10m 12u 10m 12.001u -10m)
Rtap_step threshold0 inm_step 29k
Ibias_step vdd ib_step 10u
Xc_step vdd 0 step inm_step out_step ib_step en comparator
Cload_step out_step 0 20f

.control
save half out_step """ + " ".join(f"inp{tap}" for tap in TAPS) + " " + " ".join(f"out{name}" for _, name in names) + """
tran 5n 13u 0 20n
""" + "".join(measures) + """
meas tran t_rise when v(out_step)=v(half) rise=1 from=11u
meas tran t_fall when v(out_step)=v(half) fall=1 from=12u
let delay_ns = 0.5*((t_rise - 11.0005u) + (t_fall - 12.0005u))*1e9
echo "delay_ns = $&delay_ns"
.endc"""
    required.append("delay_ns")
    values = run.spice("comparators", "Model figures: comparator trips and delay", body, required)
    values.update(taps)
    ups = [[values[f"up{tap}_{index}_v"] for index in range(per_tap)] for tap in TAPS]
    downs = [[values[f"down{tap}_{index}_v"] for index in range(per_tap)] for tap in TAPS]
    return values, ups, downs


def threshold_figures(values, ups, downs, shift_sigmas):
    figures = {"comparator_delay_ns": values["delay_ns"]}
    sigma_up = pooled_sigma(ups) if len(ups[0]) > 1 else 0.0
    sigma_down = pooled_sigma(downs) if len(downs[0]) > 1 else 0.0
    for tap in TAPS:
        figures[f"tap_v[{tap}]"] = values[f"tap{tap}_v"]
        figures[f"trip_up_v[{tap}]"] = sum(ups[tap]) / len(ups[tap]) + shift_sigmas * sigma_up
        figures[f"trip_down_v[{tap}]"] = sum(downs[tap]) / len(downs[tap]) + shift_sigmas * sigma_down
    return figures, sigma_up, sigma_down


def write_figures(run, name, small, detector_result, thresholds):
    lines = []
    for code in CODES:
        lines.append(f"gain_db[{code}] {small[f'code{code}_gain_db']:.6g}")
        lines.append(f"bandwidth_mhz[{code}] {small[f'code{code}_bw_mhz']:.6g}")
        lines.append(f"coupling_db[{code}] {small[f'code{code}_coupling_db']:.6g}")
    lines.append(f"input_noise_nv {small['input_nv']:.6g}")
    for index, (level, held) in enumerate(detector_result["table"]):
        lines.append(f"detector_in_vpp[{index}] {level:.6g}")
        lines.append(f"detector_out_v[{index}] {held:.6g}")
    for key in ("tau_attack_ns", "tau_decay_ns", "tau_filter_ns"):
        lines.append(f"{key} {detector_result[key]:.6g}")
    for key, value in thresholds.items():
        lines.append(f"{key} {value:.6g}")
    path = run.folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# MODEL OUTPUT
def read_points(text):
    points = []
    trips = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "point":
                points.append((fields[1], float(fields[2]), int(fields[3]), float(fields[4])))
            elif fields[0] == "trip":
                trips.append((fields[1], float(fields[2]), float(fields[3]), int(fields[4]), float(fields[5])))
        except (IndexError, ValueError):
            raise MeasureError(f"unreadable model line: {line.strip()}")
    if not points or not trips:
        raise MeasureError("the model printed no sweep")
    return points, trips


def read_levels(text, count):
    levels = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "level":
            try:
                levels.append((float(fields[2]), int(fields[3]), float(fields[4])))
            except (IndexError, ValueError):
                raise MeasureError(f"unreadable model line: {line.strip()}")
    if len(levels) != count:
        raise MeasureError(f"the model printed {len(levels)} levels, not {count}")
    return levels


def sweep(run, binary, figures, csv_name=None):
    text = run.model(binary, figures, ["+sweep"], figures.stem + "_sweep.log")
    points, trips = read_points(text)
    if csv_name:
        rows = ["direction,input_vpp,code,output_vpp"]
        rows += [f"{direction},{level:.6g},{code},{output:.6g}" for direction, level, code, output in points]
        (run.folder / csv_name).write_text("\n".join(rows) + "\n")
    return points, trips


# WHOLE MACRO
def macro_netlist(run):
    """The parents (mintide, pga, sequencer) with the cells' own files left out."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(run.netlist).read_text(), re.M | re.I))
    sequencer = run.verilog("sequencer", ["rtl/sequencer.sv"])

    def inline(path):
        text = []
        for line in path.read_text().splitlines():
            match = re.match(r"^\.include\s+(\S+)", line, re.I)
            if match:
                target = (path.parent / match.group(1)).resolve()
                if target.stem in defined:
                    continue
                text.append(inline(target))
            else:
                text.append(line.replace("$ROOT/build/sequencer", str(sequencer)))
        return "\n".join(text)

    return inline(ROOT / "benches" / "mintide_harness.spice")


def macro(run, levels):
    points = ["0", f"{levels[0]:g}"]
    time = 0.0
    for hold, level in zip(MACRO_HOLDS_NS, levels):
        points += [f"{time + 1:g}n", f"{level:g}", f"{time + hold:g}n", f"{level:g}"]
        time += hold
    measures = []
    required = []
    time = 0
    for index, hold in enumerate(MACRO_HOLDS_NS):
        time += hold
        measures.append(f"""let t1 = {(time - WINDOW_NS) * 1e-9:.6g}
let total = 0
let cycles = 0
while t1 < {time * 1e-9:.6g} - period
  let t2 = t1 + period
  meas tran cycle pp out from=$&t1 to=$&t2
  let total = total + cycle
  let cycles = cycles + 1
  let t1 = t2
end
let transistor_vpp_{index} = total/cycles
echo "transistor_vpp_{index} = $&transistor_vpp_{index}"
let bits = 0
foreach pin gain3 gain2 gain1 gain0
  meas tran pin_v find v($pin) at={time * 1e-9 - 1e-9:.6g}
  let bits = 2*bits + (pin_v gt logic_half)
end
let transistor_gain_{index} = bits
echo "transistor_gain_{index} = $&transistor_gain_{index}"
""")
        required += [f"transistor_vpp_{index}", f"transistor_gain_{index}"]
    body = f"""{macro_netlist(run)}
.param t_release=20n
Vpd2 pd_again 0 0
Vamp amp 0 pwl({' '.join(points)})

.control
save vddd outp outn gain3 gain2 gain1 gain0
tran 0.1n {time * 1e-9:.6g} 0 0.2n
let out = v(outp) - v(outn)
let logic_half = mean(v(vddd))/2
let period = 1/71e6
{''.join(measures)}
.endc"""
    return run.spice("macro", "Whole macro, settled output at five input levels", body, required)


def gain_code(bits):
    """Code number (n times 3 dB) of GAIN = {k, d2, d1, d0} read as an integer."""
    k, d2, d1, d0 = (bits >> 3) & 1, (bits >> 2) & 1, (bits >> 1) & 1, bits & 1
    return 2 * (d2 + d1 + d0) + k


def block_figures(run, per_tap, shifts):
    small = small_signal(run)
    values, time, hold, vhold = detector(run)
    detector_result = detector_figures(values, time, hold, vhold)
    comparator_values, ups, downs = comparators(run, per_tap, ladder(run))
    files = {}
    sigmas = (0.0, 0.0)
    for name, shift in shifts.items():
        thresholds, sigma_up, sigma_down = threshold_figures(comparator_values, ups, downs, shift)
        sigmas = (sigma_up, sigma_down)
        files[name] = write_figures(run, f"figures_{name}.txt", small, detector_result, thresholds)
    return small, detector_result, comparator_values, files, sigmas


def print_block_figures(small, detector_result, comparator_values):
    print(f"model_noise_nv = {small['input_nv']:.4g}")
    print(f"model_tau_attack_ns = {detector_result['tau_attack_ns']:.4g}")
    print(f"model_tau_decay_ns = {detector_result['tau_decay_ns']:.4g}")
    print(f"model_tau_filter_ns = {detector_result['tau_filter_ns']:.4g}")
    print(f"model_comparator_delay_ns = {comparator_values['delay_ns']:.4g}")
    print(f"model_tap0_mv = {comparator_values['tap0_v'] * 1e3:.4g}")


def bench_model(run):
    small, detector_result, comparator_values, files, _ = block_figures(run, 1, {"nominal": 0.0})
    print_block_figures(small, detector_result, comparator_values)
    binary = run.verilog("model", ["model/model_tb.sv", "model/mintide_model.sv", "rtl/sequencer.sv"])
    _, trips = sweep(run, binary, files["nominal"], "sweep.csv")
    lowest = [trip for trip in trips if trip[0] == "up" and trip[3] == 7]
    if not lowest:
        raise BenchError("the model's sweep shows no rising trip out of the 21 dB code")
    trip = math.sqrt(lowest[0][1] * lowest[0][2])
    print(f"model_trip_vpp = {trip:.6g}")
    levels = [0.036, trip * 10 ** (-TRIP_OFFSET_DB / 20), trip * 10 ** (TRIP_OFFSET_DB / 20), 0.142, 0.400]

    schedule = run.folder / "levels.txt"
    schedule.write_text("".join(f"{hold} {level:.6g}\n" for hold, level in zip(MACRO_HOLDS_NS, levels)))
    model_levels = read_levels(run.model(binary, files["nominal"], [f"+levels={schedule}"], "model_levels.log"),
                               len(levels))
    transistor = macro(run, levels)

    pairs = []
    rows = ["input_vpp,code,transistor_vpp,model_vpp"]
    for index, (level, model_code, model_vpp) in enumerate(model_levels):
        transistor_vpp = transistor[f"transistor_vpp_{index}"]
        transistor_code = gain_code(int(round(transistor[f"transistor_gain_{index}"])))
        pairs.append((model_vpp, transistor_vpp))
        rows.append(f"{level:.6g},{transistor_code},{transistor_vpp:.6g},{model_vpp:.6g}")
        print(f"model_vpp_{index} = {model_vpp:.6g}")
        print(f"model_code_{index} = {model_code}")
        print(f"transistor_vpp_{index} = {transistor_vpp:.6g}")
        print(f"transistor_code_{index} = {transistor_code}")
    (run.folder / "transistor.csv").write_text("\n".join(rows) + "\n")
    print(f"error_db = {worst_error_db(pairs):.4g}")


def bench_sweep(run):
    # Thresholds at the instances' mean plus and minus three sigma. Each trip's
    # worst output comes from one of the two runs.
    small, detector_result, comparator_values, files, (sigma_up, sigma_down) = block_figures(
        run, 4, {"high": 3.0, "low": -3.0})
    print_block_figures(small, detector_result, comparator_values)
    print(f"model_offset_sigma_up_mv = {sigma_up * 1e3:.4g}")
    print(f"model_offset_sigma_down_mv = {sigma_down * 1e3:.4g}")
    binary = run.verilog("model", ["model/model_tb.sv", "model/mintide_model.sv", "rtl/sequencer.sv"])
    points = []
    for name, path in files.items():
        swept, _ = sweep(run, binary, path, f"sweep_{name}.csv")
        points += swept
    low, high = extremes([(level, code, output) for _, level, code, output in points])
    print(f"model_vpp_min_at_vpp = {low[0]:.6g}")
    print(f"model_vpp_max_at_vpp = {high[0]:.6g}")
    print(f"model_vpp_min = {low[2]:.6g}")
    print(f"model_vpp_max = {high[2]:.6g}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "sweep"):
        print("usage: bench.py model|sweep", file=sys.stderr)
        return 2
    try:
        run = Run()
        (bench_model if sys.argv[1] == "model" else bench_sweep)(run)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

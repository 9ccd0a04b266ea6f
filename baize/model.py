"""The behavioural loop fitted at one corner: its .ac figures, its area and its phase step."""

import argparse
import dataclasses
import json
import math
import pathlib
import re

import numpy as np

from . import band_search, corners, cpu, fits, logic, loop, measure, noise, spice, standby, table, vco, wave

MODEL = corners.ROOT / "model"
TABLE = MODEL / "pump_table.toml"
RATIOS = table.RATIOS
HALF_POWER_DB = -10 * math.log10(2)

# One fin of the kit's INVx8 (48 fins in 0.54 um by 0.27 um) is the densest the kit's own layout reaches,
# so this is a floor for the analog blocks, which will need guard rings and spacing on top.
AREA_PER_FIN = 0.54 * 0.27 / 48  # um2
CAPACITOR_DENSITY = 10e-15  # F/um2, as C1

MAX_STEP = 2e-12

# cold lock from reset
COLD_STOP_NS = 2400
COLD_RELEASE_NS = 10
COLD_MAX_STEP_PS = 10

class ModelError(RuntimeError):
    pass


# oscillator build

def build_vco(folder):
    try:
        return vco.build(folder)
    except vco.VcoError as error:
        raise ModelError(str(error)) from None


def parameter_lines(values):
    return [f".param {name}={value:.9g}" for name, value in values.items()]


def model_deck(where, library, values, body, stop, save, max_step=MAX_STEP, uic=True):
    """The header, the fitted parameters and pll_model around a body, and a transient that writes the saved vectors."""
    lines = ["* baize-clock behavioural loop run", f'.include "{where.header}"', *parameter_lines(values),
             f'.include "{MODEL / "pll_model.sp"}"', ".options method=trap minbreak=1f chgtol=1e-18", "", "Vsupply vdd 0 {vdd}",
             # Under uic a node left out of .ic starts at 0 V, the supply too, and C1 and the vbp capacitor return
             # to it, so vctrl and vbp would start a whole supply above their .ic.
             ".ic v(vdd)={vdd}", *body]
    lines += ["", ".control", f"pre_osdi {library}", "save " + " ".join(save),
              f"tran 0.5p {stop:g} 0 {max_step:g}" + " uic" * uic, "set wr_vecnames", "set wr_singlescale",
              "wrdata waves.txt " + " ".join(save), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# band and pump code at each N

def search(preset_frequencies, target):
    """pll_ctrl's search on the bands' preset frequencies; a band given as None never runs."""
    try:
        return band_search.choose(preset_frequencies, target)
    except band_search.SearchError as error:
        raise ModelError(str(error)) from None


def choose_band(preset_frequencies, target):
    return search(preset_frequencies, target).band


def preset_frequencies(result):
    return [fit.f0 if fit else None for fit in result.bands]


def load_table(path=TABLE):
    try:
        return table.load(path)
    except table.TableError as error:
        raise ModelError(str(error)) from None


# phase-domain loop

@dataclasses.dataclass
class LoopValues:
    n: int
    band: int
    code: int
    vctrl: float
    i_int: float
    i_prop: float
    c1: float
    rgm: float
    cvbp: float
    tau: float
    kp: float
    kn: float
    dvbp: float
    dvbn: float

    @property
    def kc(self):
        """The ring's gain to a static vctrl, through both bias maps (Hz/V)."""
        return self.kp * self.dvbp + self.kn * self.dvbn

    def natural(self):
        """zeta and fn of the two-pole loop that leaves out the vbp pole and the replica lag."""
        wn = math.sqrt(self.i_int * abs(self.kc) / (self.n * self.c1))
        zeta = self.i_prop * self.rgm * abs(self.kp) / (2 * self.n * wn)
        return zeta, wn / (2 * math.pi)

    def parameters(self):
        names = ("n", "i_int", "i_prop", "c1", "rgm", "cvbp", "tau", "kp", "kn", "dvbp", "dvbn")
        return {f"loop_{name}": float(getattr(self, name)) for name in names}


def lock_vctrl(result, band, target, points=251):
    """The static vctrl nearest the preset at which the fitted band gives the target, within the control window."""
    grid = np.linspace(*fits.WINDOW, points)
    error = np.array([result.frequency(band, vctrl) for vctrl in grid]) - target
    turns = np.flatnonzero(np.sign(error[1:]) != np.sign(error[:-1]))
    if not turns.size:
        raise ModelError(f"band {band} does not reach {target / 1e9:g} GHz anywhere in the control window")
    index = turns[np.argmin(np.abs(grid[turns] - result.preset))]
    low, high = grid[index], grid[index + 1]
    for _ in range(50):
        middle = (low + high) / 2
        if np.sign(result.frequency(band, middle) - target) == np.sign(error[index]):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_values(result, codes, n):
    target = n * loop.F_REF
    band = choose_band(preset_frequencies(result), target)
    code = codes[n][band]
    vctrl = lock_vctrl(result, band, target)
    fit = result.bands[band]
    pump = result.pump
    return LoopValues(n, band, code, vctrl, (pump.int_up[code] + pump.int_dn[code]) / 2, (pump.prop_up + pump.prop_dn) / 2,
                      result.c1 * result.cscale, result.bias.rgm, result.bias.cvbp,
                      result.tau_vbn(), fit.kp, fit.kn,
                      result.bias.slope("vbp", vctrl), result.bias.slope("vbn", vctrl))


def phase_deck(values):
    lines = ["* baize-clock phase-domain loop", *parameter_lines(values.parameters()), f'.include "{MODEL / "phase_loop.sp"}"',
             "Vref theta_ref 0 dc 0 ac 1", "xloop theta_ref theta_fb vctrl vbp theta_out phase_loop", "", ".control",
             "ac dec 200 10k 10g", "let gain_db = db(v(theta_fb))", "set wr_vecnames", "set wr_singlescale",
             "wrdata response.txt gain_db", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfers(folder, values):
    """The closed loop's transfers from the reference and from currents into vctrl and vbp, for the noise budget."""
    lines = ["* baize-clock phase-domain loop transfers", *parameter_lines(values.parameters()),
             f'.include "{MODEL / "phase_loop.sp"}"', "Vref theta_ref 0 dc 0 ac 1", "Ivctrl 0 vctrl dc 0 ac 0",
             "Ivbp 0 vbp dc 0 ac 0", "xloop theta_ref theta_fb vctrl vbp theta_out phase_loop", "", ".control",
             "set wr_vecnames", "set wr_singlescale",
             "ac dec 50 1k 1g", "let h_re = real(v(theta_fb))", "let h_im = imag(v(theta_fb))", "wrdata closed.txt h_re h_im",
             "alter @vref[acmag] = 0", "alter @ivctrl[acmag] = 1",
             "ac dec 50 1k 1g", "let t_vctrl = mag(v(theta_out))", "wrdata vctrl.txt t_vctrl",
             "alter @ivctrl[acmag] = 0", "alter @ivbp[acmag] = 1",
             "ac dec 50 1k 1g", "let t_vbp = mag(v(theta_out))", "wrdata vbp.txt t_vbp", "quit", ".endc", ".end"]
    folder = pathlib.Path(folder) / "transfers"
    spice.run("\n".join(lines) + "\n", folder, "transfers", minutes=2)
    closed = wave.read(folder / "closed.txt", ["h_re", "h_im"])
    vctrl = wave.read(folder / "vctrl.txt", ["t_vctrl"])
    vbp = wave.read(folder / "vbp.txt", ["t_vbp"])
    frequency = closed["time"]
    if not (np.array_equal(frequency, vctrl["time"]) and np.array_equal(frequency, vbp["time"])):
        raise ModelError("the three transfer runs have different frequency grids")
    h = closed["h_re"] + 1j * closed["h_im"]
    return noise.Transfers(frequency, h, 1 - h, vctrl["t_vctrl"], vbp["t_vbp"])


def closed_loop(folder, values):
    folder = pathlib.Path(folder) / f"phase_n{values.n}"
    spice.run(phase_deck(values), folder, "phase", minutes=2)
    response = wave.read(folder / "response.txt", ["gain_db"])
    return response["time"], response["gain_db"]


def peaking(gain_db):
    gain_db = np.asarray(gain_db, dtype=float)
    if gain_db.size < 3 or np.any(~np.isfinite(gain_db)):
        raise ModelError("the closed-loop response is empty or not numbers")
    return float(max(0.0, gain_db.max()))


def bandwidth(frequency, gain_db):
    """The -3 dB frequency of a closed loop whose gain is 0 dB at the low end, by log interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.size != gain_db.size or frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(gain_db)):
        raise ModelError("the closed-loop response is empty, unordered or not numbers")
    if abs(gain_db[0]) > 0.05:
        raise ModelError(f"the closed loop reads {gain_db[0]:.3f} dB at {frequency[0]:g} Hz, not 0 dB, so it is not type II")
    below = np.flatnonzero(gain_db < HALF_POWER_DB)
    if not below.size:
        raise ModelError(f"the closed loop stays above -3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    x = np.log(frequency[index - 1:index + 1])
    y = gain_db[index - 1:index + 1]
    return float(np.exp(x[0] + (HALF_POWER_DB - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def second_order(zeta, fn):
    """Bandwidth and peaking in dB of H = (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2), in closed form."""
    a = 1 + 2 * zeta ** 2
    bw = fn * math.sqrt(a + math.sqrt(a * a + 1))
    b = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * b) - 1) / b
    peak = (1 + b * x) / ((1 - x) ** 2 + b * x)
    return bw, 10 * math.log10(peak)


def loop_figures(folder, result, codes, report=print):
    figures = {}
    for n in RATIOS:
        values = loop_values(result, codes, n)
        frequency, gain_db = closed_loop(folder, values)
        zeta, fn = values.natural()
        figures[n] = (bandwidth(frequency, gain_db), peaking(gain_db))
        found = search(preset_frequencies(result), n * loop.F_REF)
        for band in found.unsure:
            report(f"# N = {n}: band {band} lies within one count of a step that would go the other way, so pll_ctrl "
                   f"may end elsewhere by fb's phase in the window ({found.describe()})")
        report(f"band_n{n:02d} = {values.band}")
        report(f"code_n{n:02d} = {values.code}")
        report(f"vctrl_lock_n{n:02d}_v = {values.vctrl:.4f}")
        report(f"kc_n{n:02d}_ghz_per_v = {values.kc / 1e9:.3f}")
        report(f"zeta_n{n:02d} = {zeta:.3f}")
        report(f"fn_n{n:02d}_mhz = {fn / 1e6:.3f}")
        report(f"bw_n{n:02d}_mhz = {figures[n][0] / 1e6:.3f}")
        report(f"peaking_n{n:02d}_db = {figures[n][1]:.3f}")
    report(f"bw_min_mhz = {measure.worst({n: bw for n, (bw, _) in figures.items()}, 'min')[0] / 1e6:.3f}")
    report(f"bw_max_mhz = {measure.worst({n: bw for n, (bw, _) in figures.items()}, 'max')[0] / 1e6:.3f}")
    report(f"peaking_db = {measure.worst({n: peak for n, (_, peak) in figures.items()}, 'max')[0]:.3f}")
    return figures


# area

def subcircuits(text):
    """Each subcircuit's body lines, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?msi)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined):
        found[match[1].lower()] = match[2].splitlines()
    return found


def element_value(text):
    """A capacitor's nominal value, with cscale and rscale at 1 and cwire marking a wire load."""
    text = text.strip().strip("{}").lower()
    if "cwire" in text:
        return None
    text = re.sub(r"\*\s*[rc]scale|[rc]scale\s*\*", "", text).strip()
    return spice.number(text)


def area(texts, top="pll"):
    """Fins and capacitance under the top, counted instance by instance; wire loads and resistors are left out."""
    cells = {}
    for text in texts:
        cells |= subcircuits(text)
    if top not in cells:
        raise ModelError(f"no subcircuit {top} to count")

    def count(name, seen):
        if name in seen:
            raise ModelError(f"subcircuit {name} contains itself")
        fins, farad = 0, 0.0
        for line in cells[name]:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            kind = words[0][0].lower()
            if kind in "nm":
                sized = [word for word in words if word.lower().startswith("nfin=")]
                if len(sized) != 1:
                    raise ModelError(f"{name}: device {words[0]} has no nfin")
                fins += int(float(sized[0].split("=")[1]))
            elif kind == "c":
                value = element_value(words[3])
                farad += value or 0.0
            elif kind == "x":
                child = words[-1].lower()
                if child not in cells:
                    raise ModelError(f"{name}: instance {words[0]} of {child}, which no netlist holds")
                child_fins, child_farad = count(child, seen | {name})
                fins += child_fins
                farad += child_farad
        return fins, farad

    fins, farad = count(top, frozenset())
    return fins, farad, fins * AREA_PER_FIN + farad / CAPACITOR_DENSITY


# phase step

def step_body(where, start, ref_edge, hold_release):
    vdd = where.corner.vdd
    levels = {f"band{bit}": on for bit, on in enumerate(fits.bits(start.band, 3))}
    levels |= {f"ratio{bit}": on for bit, on in enumerate(fits.bits(loop.ratio_code(loop.N), 3))}
    levels |= {f"code{bit}": on for bit, on in enumerate(fits.bits(start.code, 3))}
    levels |= {"preset": 0, "isolate": 0}
    body = ["* preset codes"] + [f"V{name} {name} 0 {vdd * on:g}" for name, on in levels.items()]
    body += ["", "* run, divider reset and hold", f"Vrun run 0 pwl(0 0 {loop.RUN_AT:g} 0 {loop.RUN_AT + 20e-12:g} {vdd:g})",
             f"Vdivrst divrst 0 pwl(0 {vdd:g} {loop.RELEASE_AT:g} {vdd:g} {loop.RELEASE_AT + 20e-12:g} 0)"]
    if hold_release is None:
        body.append(f"Vhold hold 0 {vdd:g}")
    else:
        body.append(f"Vhold hold 0 pwl(0 {vdd:g} {hold_release:g} {vdd:g} {hold_release + 20e-12:g} 0)")
    body += ["", "* reference, with the same edges as the transistor bench's source",
             f"Bref ref 0 V = {vdd / 2:g}*(1 + tanh(sin({2 * math.pi * loop.F_REF:.9g}*(time - {ref_edge:.6g}))/{loop.EDGE_WIDTH:.6g}))",
             "", "xmodel ref fb early band0 band1 band2 ratio0 ratio1 ratio2 code0 code1 code2 preset isolate run hold divrst vdd 0 "
             "pll_model", "Cfb fb 0 1f"]
    if "vbp" not in start.bias:
        raise ModelError("the preset's bias state has no vbp")
    body += [f".ic v(xmodel.vctrl)={start.vctrl:.6g} v(xmodel.xbias.lag)={start.vctrl:.6g} v(xmodel.vbp)={start.bias['vbp']:.6g}"]
    return body


def model_run(where, library, values, name, body, stop, save):
    folder = where.folder / name
    spice.run(model_deck(where, library, values, body, stop, save), folder, name, minutes=10)
    return wave.read(folder / "waves.txt", save)


def step(where, result, start, library=None, cycles=loop.CYCLES):
    """Phase error (fb minus ref) of each of the first reference cycles after the reference is moved 200 ps late."""
    values = result.parameters() if hasattr(result, "parameters") else dict(result)
    library = library or build_vco(where.folder)
    level = where.corner.vdd / 2

    # first fb edge with the PFD held, as the transistor bench aligns its reference
    save = ["v(fb)"]
    data = model_run(where, library, values, "model_align", step_body(where, start, loop.RELEASE_AT + loop.T_REF / 4, None),
                     loop.FIRST_FB_BY + 0.2e-9, save)
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    fb = fb[fb > loop.RELEASE_AT]
    if not fb.size:
        raise ModelError("the model gave no fb edge after the dividers' release")
    ref_first = fb[0] + loop.STEP

    save = ["v(ref)", "v(fb)", "v(xmodel.vctrl)", "v(xmodel.vbp)"]
    stop = loop.part_end(ref_first, cycles)
    data = model_run(where, library, values, "model_step", step_body(where, start, ref_first, ref_first - 0.4 * loop.T_REF), stop,
                     save)
    ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    ref = ref[ref > ref_first - loop.T_REF / 4][:cycles]
    if ref.size < cycles:
        raise ModelError(f"the model run gave {ref.size} reference edges of {cycles}")
    fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
    errors = measure.phase_errors(ref, fb[fb > loop.RELEASE_AT], loop.T_REF)
    if abs(abs(errors[0]) - loop.STEP) > loop.STEP_TOLERANCE:
        raise ModelError(f"the model's first phase error is {errors[0] * 1e12:.1f} ps, not {loop.STEP * 1e12:g} ps")
    return errors


def fitted_bands(result):
    """The band table of the fits, with zeros for a band left out, in which the model's ring stops."""
    def table(name):
        return [getattr(fit, name) / 1e9 if fit else 0.0 for fit in result.bands]

    return {"f0_ghz": table("f0"), "gain_ghz_per_v": [0.0] * fits.BANDS, "fmin_ghz": table("fmin"), "fmax_ghz": table("fmax")}


def cold_lock(where, result, library, cosim=None):
    """Time from the release of reset to locked, with pll_ctrl through d_cosim around the fitted model at N = 16.

    C1 starts empty, which puts vctrl at VDD since C1 returns to it, so the preset tap has to pull it down to the
    window before the band search counts.
    """
    cosim = cosim or logic.build(where.folder / "logic")
    case = logic.Case("cold_lock", "the fitted model at this corner", loop.N, COLD_STOP_NS, COLD_RELEASE_NS,
                      COLD_MAX_STEP_PS, fitted_bands(result), (), 40.0, (), ())
    deck_loop = logic.Loop(MODEL / "pll_model.sp", result.parameters(), (), library, (".ic v(xloop.vctrl)={vdd}",))
    trace, _, _ = logic.run_case(case, where.folder / "cold_lock", cosim.text(), deck_loop)
    release = logic.falling_edge(COLD_RELEASE_NS)
    locked = [time for time in logic._edges_of(trace, "locked", 1) if time > release]
    found = trace.value("band", math.inf), trace.value("code", math.inf), trace.value("cal_fail", math.inf)
    if not locked:
        raise ModelError(f"no lock within {COLD_STOP_NS} ns of reset (band {found[0]}, code {found[1]}, cal_fail {found[2]})")
    return (locked[0] - release) / 1000, found


def jitter(where, result, values, report=print):
    """The integrated jitter estimate at N = 16 from the ring's ISF, device .noise and the model's transfers."""
    clock = noise.Clock()
    with cpu.part("jitter_ring", report):
        ring = noise.ring_noise(where, clock, band=values.band, vctrl=values.vctrl)
    if ring.kicks.waited:
        report(f"jitter_ring_wait_periods = {ring.kicks.waited}")
    with cpu.part("jitter_divider_pfd", report):
        edges = noise.divider_pfd_noise(where, clock, vctrl=values.vctrl, code=values.code)
    with cpu.part("jitter_pump_bias", report):
        pumps = noise.pump_bias_noise(where, clock, band=values.band, vctrl=values.vctrl, code=values.code,
                                      reset_pulse=edges.reset_pulse, kp=values.kp, kn=values.kn, kc=values.kc)
    with cpu.part("jitter_transfers", report):
        closed = transfers(where.folder, values)
    found = noise.budget(closed, ring=ring, pumps=pumps, edges=edges, reference=noise.Reference())
    report("# jitter: an estimate from the ring's impulse sensitivity, device .noise at frozen bias points and the")
    report("# model's closed-loop transfers; ngspice has no periodic noise analysis, so no random jitter is simulated")
    report(f"jitter_ring_ps = {found['ring'] * 1e12:.4f}")
    report(f"jitter_pump_bias_ps = {found['pump_bias'] * 1e12:.4f}")
    report(f"jitter_divider_pfd_ps = {found['divider_pfd'] * 1e12:.4f}")
    report(f"jitter_reference_ps = {found['reference'] * 1e12:.4f}")
    report(f"jitter_ps = {found['total'] * 1e12:.4f}")
    for name, seconds in clock.seconds.items():
        report(f"cpu_minutes_jitter_run_{name} = {seconds / 60:.2f}")
    return found


def model_preset(result, codes):
    """Band, code, vctrl and bias state at 6.4 GHz on the model itself, for a step run by hand."""
    target = loop.F_TARGET
    band = choose_band(preset_frequencies(result), target)
    vctrl = lock_vctrl(result, band, target)
    return loop.Preset(band, codes[loop.N][band], vctrl, {"vbp": result.bias.map("vbp", vctrl), "vbn": result.bias.map("vbn", vctrl)})


# bench

cpu_minutes = cpu.minutes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baize.model")
    parser.add_argument("--step", action="store_true", help="also run the 200 ps phase step from the model's own preset at N = 16")
    parser.add_argument("--fits", type=pathlib.Path,
                        help="take the fits from the fits.json of an earlier run instead of fitting again (by hand only)")
    args = parser.parse_args(argv)
    where = loop.setup(kind="model")
    codes = load_table()

    if args.fits:
        try:
            result = fits.Fits.from_json(json.loads(args.fits.read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{args.fits}: {error}") from None
    else:
        with cpu.part("fit"):
            result = fits.fit(where, search=[n * loop.F_REF for n in RATIOS], both_ways=True)
        (where.folder / "fits.json").write_text(json.dumps(result.to_json(), indent=1))

    # The ring's restart on transistors at the band and vctrl of 6.4 GHz, which the cold lock's start takes.
    # The standby run and the relock are the relock bench's.
    if result.restart is None:
        values = loop_values(result, codes, loop.N)
        with cpu.part("restart"):
            result = dataclasses.replace(result, restart=standby.restart_run(where, values.band, values.vctrl))
        (where.folder / "fits.json").write_text(json.dumps(result.to_json(), indent=1))
    standby.report(result)

    with cpu.part("ac"):
        loop_figures(where.folder, result, codes)

    texts = [pathlib.Path(where.netlist).read_text()] + [(corners.ROOT / "spice" / level).read_text() for level in loop.LEVELS]
    fins, farad, total = area(texts)
    print(f"fins = {fins}")
    print(f"capacitance_pf = {farad * 1e12:.2f}")
    print(f"area_um2 = {total:.1f}")

    with cpu.part("builds"):
        library = build_vco(where.folder)
        cosim = logic.build(where.folder / "logic")
    with cpu.part("cold_lock"):
        cold_ns, (band, code, failed) = cold_lock(where, result, library, cosim)
    print(f"cold_lock_band = {band}")
    print(f"cold_lock_code = {code}")
    print(f"cold_lock_cal_fail = {failed}")
    print(f"cold_lock_ns = {cold_ns:.1f}")

    with cpu.part("jitter"):
        jitter(where, result, loop_values(result, codes, loop.N))

    if args.step:
        start = model_preset(result, codes)
        with cpu.part("step"):
            errors = step(where, result, start, library)
        print(f"model_band = {start.band}")
        print(f"model_code = {start.code}")
        print(f"model_vctrl_v = {start.vctrl:.4f}")
        for index in range(0, len(errors), 5):
            print(f"model_error_cycle{index}_ps = {errors[index] * 1e12:.3f}")
        print(f"model_overshoot_ps = {measure.overshoot(errors) * 1e12:.3f}")
        print(f"model_final_error_ps = {measure.final_error(errors, loop.LAST) * 1e12:.3f}")
        print(f"model_settle_cycles = {measure.settle_cycles(errors, loop.BOUND)}")
    print(f"cpu_minutes = {cpu.minutes():.2f}")
    return 0


if __name__ == "__main__":
    cpu.command(main)

"""Model bench: fits the Verilog-A model at one corner from transistor runs, then compares its fc with theirs.

signoff runs it once per corner. The whole filter is simulated at the fit codes and at the check codes,
one transconductor is swept for its third-order term, and the fitted model is run at the same codes.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

from zarvel.measure import integrated_noise, read_figures, read_wrdata
from zarvel.model import CEILING_CODE, FIT_CODES, WRAPPER, Fit, fit_c3, fit_ceiling, fit_noise, fit_steps, trim_dnl
from zarvel.ngspice import operating_point_lines
from zarvel.trim import MID_CODE
from zarvel.trimbench import (BenchError, check_log, check_readings, corner_frequency, read_code_table,
                              readings, reading_lines, run_ngspice, signoff_run, table_code)

# 15 and 31 carry every bit at once, so they show what the per-bit fit misses
CHECK_CODES = (15, 31)
SWEEP_SPAN = 0.4
C3_SPAN = 0.3
NOISE_BAND = (1e3, 10e6)
VREF = 1.6


def transistor_codes(shipped):
    codes = list(FIT_CODES) + [code for code in (CEILING_CODE, *CHECK_CODES) if code not in FIT_CODES]
    if shipped not in codes:
        codes.append(shipped)
    return codes


# decks

def _filter_head(title, includes, code, options=()):
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        f".param trim_code={code}",
        "",
        "vinp sp 0 dc {vref_volts} ac 0.5",
        "vinn sn 0 dc {vref_volts} ac -0.5",
        *options,
        "",
        ".control",
        "set num_threads=1",
        # Newton from the corner's point in nodeset.inc, with a power-up behind it. At code 31 the tuning
        # loop needs about 100 us of power-up (fc was 1.3 % low after 40 us). A second power-up in the same
        # ngspice process runs several times slower, so each deck holds one analysis.
        *operating_point_lines("10n", "100u"),
    ]
    return lines


_TAIL = [".endc", ".end", ""]


def response_deck(includes, code):
    """The whole filter's differential gain at one code."""
    lines = _filter_head(f"* zarvel model fit, whole filter at code {code}", includes, code)
    lines += [
        "ac dec 100 100k 100meg",
        "let gain = v(outp) - v(outn)",
        f"wrdata filter_code{code}.txt gain",
    ]
    return "\n".join(lines + _TAIL)


def supply_deck(includes, code):
    """Differential output at 1 MHz per volt on AVDD, and the operating point under it."""
    # The sweep keeps its operating point as a plot of its own, so the pins, VTUNE and VCMC for the
    # transconductor sweep and the supply current are read there.
    lines = _filter_head(f"* zarvel model fit, supply gain and operating point at code {code}", includes, code,
                         [".options keepopinfo"])
    lines += [
        "alter vinp acmag=0",
        "alter vinn acmag=0",
        "alter vavdd acmag=1",
        "ac lin 1 1meg 1meg",
        "let supply_gain = mag(v(outp) - v(outn))",
        "print supply_gain",
        "setplot previous",
        *reading_lines(code),
        "let vtune_volts = v(xdut.vtune)",
        "let vcmc_volts = v(xdut.xq1.vca)",
        "let supply_amps = -i(vavdd)",
        "print vtune_volts vcmc_volts supply_amps",
    ]
    return "\n".join(lines + _TAIL)


def noise_deck(includes, code):
    """Output noise density and its integral from 1 kHz to 10 MHz."""
    lines = _filter_head(f"* zarvel model fit, output noise at code {code}", includes, code)
    lines += [
        "noise v(outp,outn) vinp dec 20 1k 10meg",
        "let noise_uvrms = onoise_total*1e6",
        "print noise_uvrms",
        "setplot previous",
        "wrdata filter_noise.txt onoise_spectrum",
    ]
    return "\n".join(lines + _TAIL)


def sweep_deck(includes, vtune, vcmc):
    """One transconductor with its outputs held at VREF, swept over its differential input."""
    lines = ["* zarvel model fit, transconductor sweep"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "vavdd avdd 0 {vdd}",
        "iibias avdd vbn 10u",
        "XB vbn vbp vbpc vcasn avdd 0 bias",
        f"vtune vtune 0 {vtune:.6g}",
        f"vcmc vcmc 0 {vcmc:.6g}",
        "",
        "vd d 0 0",
        f"binp inp 0 v={VREF} + v(d)/2",
        f"binn inn 0 v={VREF} - v(d)/2",
        f"voutp outp 0 {VREF}",
        f"voutn outn 0 {VREF}",
        # every unit on, as at FSEL = 0
        "XG inp inn outp outn x vcmc vtune vtune vbn vbn vbp vbp vbpc vbpc avdd 0 gm",
        "",
        ".control",
        "set num_threads=1",
        f"dc vd {-SWEEP_SPAN} {SWEEP_SPAN} 0.01",
        "let current = (i(voutn) - i(voutp)) / 2",
        "wrdata sweep.txt current",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_deck(includes, osdi, fit, codes, shipped):
    """The fitted model in the transistors' surroundings, at each code, then its noise at the shipped code."""
    lines = ["* zarvel model fit, Verilog-A model at codes " + " ".join(map(str, codes))]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        *WRAPPER,
        fit.model_line(),
        "",
        f".param trim_code={codes[0]}",
        "vinp sp 0 dc {vref_volts} ac 0.5",
        "vinn sn 0 dc {vref_volts} ac -0.5",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
    ]
    for index, code in enumerate(codes):
        lines.append("")
        if index:
            lines += [f"alterparam trim_code={code}", "reset"]
        lines += [
            "ac dec 100 100k 100meg",
            "let gain = v(outp) - v(outn)",
            f"wrdata model_code{code}.txt gain",
        ]
    lines += [
        "",
        f"alterparam trim_code={shipped}",
        "reset",
        "noise v(outp,outn) vinp dec 20 1k 10meg",
        "setplot previous",
        "wrdata model_noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# runs

def run(folder, stem, text, temp, runner):
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    returncode, output = runner(deck)
    log = deck.with_suffix(".log")
    log.write_text(output)
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}, see {log}")
    check_log(output, temp, str(log))
    return output


def figure(figures, name, log):
    if name not in figures:
        raise BenchError(f"{log}: no {name} printed")
    return figures[name]


def compile_model(root, folder):
    source = root / "model" / "zarvel.va"
    osdi = folder / "zarvel.osdi"
    if not source.is_file():
        raise BenchError(f"no model source at {source}")
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not installed")
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "openvaf.log").write_text(result.stdout)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def bench(root, runner=run_ngspice):
    signoff = signoff_run()
    header, netlist, folder, temp = signoff.header, signoff.netlist, signoff.folder, signoff.temp
    if signoff.fsel != 0:
        raise BenchError("the model is fitted at FSEL = 0 only")

    shipped = table_code(read_code_table(root / "bench" / "trim_codes.inc"), signoff.corner)
    codes = transistor_codes(shipped)
    surroundings = [root / "netlist" / "zarvel.sp", root / "bench" / "source.inc", root / "bench" / "nodeset.inc",
                    root / "bench" / "nodeset_biquad2.inc"]

    # whole filter on transistors
    includes = [header, netlist, *surroundings]
    for code in codes:
        run(folder, f"filter_code{code}", response_deck(includes, code), temp, runner)
    outputs = {stem: run(folder, stem, deck(includes, shipped), temp, runner)
               for stem, deck in (("supply", supply_deck), ("noise", noise_deck))}
    log = folder / "supply.log"
    check_readings(readings(outputs["supply"]), [shipped], signoff.vdd, log, fsel=0)
    printed = {}
    for stem, output in outputs.items():
        try:
            printed.update(read_figures(output))
        except ValueError as error:
            raise BenchError(f"{folder / stem}.log: {error}") from None

    fc = {code: corner_frequency(folder / f"filter_code{code}.txt") for code in codes}
    vtune = figure(printed, "vtune_volts", log)
    vcmc = figure(printed, "vcmc_volts", log)
    supply_amps = figure(printed, "supply_amps", log)
    supply_gain = figure(printed, "supply_gain", log)
    noise_uvrms = figure(printed, "noise_uvrms", folder / "noise.log")

    try:
        freq, real, imag = read_wrdata(folder / f"filter_code{MID_CODE}.txt", 3)
        gain = float(abs(real[0] + 1j * imag[0]))
        noise_freq, noise = read_wrdata(folder / "filter_noise.txt", 2)
        density, flicker, late = fit_noise(noise_freq, noise, fc[shipped], *NOISE_BAND)
    except ValueError as error:
        raise BenchError(str(error)) from None

    # one transconductor
    run(folder, "sweep", sweep_deck([header, netlist], vtune, vcmc), temp, runner)
    try:
        vd, current = read_wrdata(folder / "sweep.txt", 2)
        c3 = fit_c3(vd, current, C3_SPAN)
    except ValueError as error:
        raise BenchError(str(error)) from None

    try:
        fc_mid, steps = fit_steps(fc)
        fc_max = fit_ceiling(fc, fc_mid, steps)
        dnl = trim_dnl(steps)
    except ValueError as error:
        raise BenchError(str(error)) from None
    fit = Fit(fc_mid=fc_mid, steps=steps, gain=gain, c3=c3, supply_gain=supply_gain,
              noise_density=density, noise_flicker=flicker, noise_biquad2=late,
              supply_current=supply_amps, fc_max=fc_max)
    (folder / "fit.model").write_text(fit.model_line() + "\n")

    # the model at the same codes
    osdi = compile_model(root, folder)
    run(folder, "model", model_deck([header, surroundings[1]], osdi, fit, codes, shipped), temp, runner)
    errors = []
    for code in codes:
        model_fc = corner_frequency(folder / f"model_code{code}.txt")
        errors.append(abs(model_fc / fc[code] - 1.0) * 100.0)
        print(f"fc_code{code}_mhz = {fc[code] / 1e6:.4f}")
        print(f"model_fc_code{code}_mhz = {model_fc / 1e6:.4f}")
    try:
        model_freq, model_noise = read_wrdata(folder / "model_noise.txt", 2)
        model_uvrms = integrated_noise(model_freq, model_noise, 1e3, 10e6) * 1e6
    except ValueError as error:
        raise BenchError(str(error)) from None

    print(f"fc_error_pct = {max(errors):.4f}")
    print(f"trim_dnl_lsb = {dnl:.4f}")
    print(f"fc_mid_mhz = {fc_mid / 1e6:.4f}")
    print(f"fc_max_mhz = {fc_max / 1e6:.6g}")
    for bit, step in enumerate(steps):
        print(f"step{bit}_pct = {step * 100:.4f}")
    print(f"gain_db = {20 * math.log10(gain):.4f}")
    print(f"c3_per_v2 = {c3:.5f}")
    print(f"supply_gain_db = {20 * math.log10(supply_gain):.3f}")
    print(f"noise_density_nv = {density * 1e9:.3f}")
    print(f"noise_flicker_nv = {flicker * 1e9:.3f}")
    print(f"noise_biquad2_nv = {late * 1e9:.3f}")
    print(f"noise_uvrms = {noise_uvrms:.2f}")
    print(f"model_noise_uvrms = {model_uvrms:.2f}")
    print(f"supply_current_ma = {supply_amps * 1e3:.4f}")



def main(argv=None, runner=run_ngspice):
    if argv:
        print("usage: python3 -m zarvel.modelbench (run by signoff, or by make model-check)", file=sys.stderr)
        return 2
    try:
        bench(Path.cwd(), runner)
    except (BenchError, ValueError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

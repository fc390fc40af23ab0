"""Model bench: block simulations at one corner, the model built from them, and its figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from kedshift.image import reconstruct, psnr_db
from kedshift.model import FLOATING, Converter, Systematic, Unit, array_nets, stamp, worst_difference, write_params
from kedshift.quantizer import shift_map
from kedshift.scenes import full_range_sinusoid
from kedshift.spice import ROOT, SimulationError, bench_deck, figures, mims, mismatch_header, run, subcircuit
from kedshift.systematic import coarse_errors, sampling_errors

CELLS = ("pixel", "row_driver", "column_load", "bias", "sampler", "cap_array", "dac_driver", "preamp", "latch")
FREQUENCY = 1e6
DRAWS = 100
SEED = 1

# Column yield: 1000 drawn columns, and the comparator's spread from the first
# ten of the seeds that the comparator_offset row runs
YIELD_DRAWS = 1000
COMPARATOR_SAMPLES = 10

# lower 5 % point of the standard normal, for the upper bound of a sample sigma
Z_LOWER = -1.6449

# Operating point of the capacitance run: the dac bench's top-plate hold and
# bottom-plate levels, drivers at rest, AZ low so the X ties are open
TOP_PLATE_V = 0.85
BOTTOM_PLATE_V = 0.75
REST_V = {"DP": 1.1, "DN": 0.7, "TP": 0.7, "TN": 1.1, "VREFP": 1.1, "VREFN": 0.7}

ARRAY_PORTS = ("P N BS BR DP2 DP1 DP0 DN2 DN1 DN0 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 "
               "TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 VREFP VREFN").split()


class BenchError(Exception):
    pass


def measured_nets():
    return [net for net in array_nets() if not net.startswith("TERM")]


def node(net):
    return f"xarray.{net.lower()}" if net in ("XP", "XN") else net.lower()


def rest_level(net):
    if net in FLOATING:
        return TOP_PLATE_V
    if net in ("BS", "BR"):
        return BOTTOM_PLATE_V
    return REST_V.get(net, REST_V.get(net[:2]))


def wire_loads():
    """The dac bench's estimated wire loads, so the model and the bench see the same nets."""
    lines = [line for line in (ROOT / "benches/dac_core.inc").read_text().split("\n")
             if re.match(r"cw\w+\s", line)]
    if not lines:
        raise BenchError("benches/dac_core.inc holds no wire loads (lines cw...)")
    return lines


def capacitance_deck(header, netlist, sizes):
    nets = measured_nets()
    lines = ["Capacitance matrix of the array and its loads at the corner",
             f".include {header}", f".include {netlist}",
             "vvdd vdd 0 {vdd}",
             "ibias vdd ibias dc 0.25u",
             "xbias vdd 0 ibias vbp bias",
             "xpreamp vdd 0 p n outp outn 0 0 ibias vbp preamp",
             "xarray " + " ".join(net.lower() for net in ARRAY_PORTS) + " 0 vdd 0 cap_array"]
    lines += wire_loads()
    lines += [f"vport_{net.lower()} {node(net)} 0 dc {rest_level(net)} ac 0" for net in nets]
    for position, (width, length) in enumerate(sizes):
        lines.append(f"xlone{position} lone{position} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
        lines.append(f"vlone{position} lone{position} 0 dc 0 ac 1")
    ports = " ".join(net.lower() for net in nets)
    lines += [".control",
              f"foreach drive {ports}",
              "  alter vport_$drive ac = 1",
              f"  ac lin 1 {FREQUENCY} {FREQUENCY}",
              "  echo drive $drive",
              f"  foreach sense {ports}",
              "    print imag(i(vport_$sense))",
              "  end",
              "  alter vport_$drive ac = 0",
              "end"]
    lines += [f"print imag(i(vlone{position}))" for position in range(len(sizes))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(text, sizes):
    """Maxwell matrix over the measured nets, and the farads of each lone MIM size."""
    nets = measured_nets()
    omega = 2 * math.pi * FREQUENCY
    matrix = np.full((len(nets), len(nets)), np.nan)
    lone = {}
    drive = None
    for line in text.split("\n"):
        if match := re.match(r"drive (\w+)\s*$", line):
            drive = match[1].upper()
            continue
        if match := re.match(r"imag\(i\(vport_(\w+)\)\)\s*=\s*(\S+)", line):
            if drive is None:
                raise BenchError(f"a current came before any drive: {line}")
            matrix[nets.index(match[1].upper()), nets.index(drive)] = -float(match[2]) / omega
        elif match := re.match(r"imag\(i\(vlone(\d+)\)\)\s*=\s*(\S+)", line):
            lone[sizes[int(match[1])]] = -float(match[2]) / omega
    if np.isnan(matrix).any():
        raise BenchError("the capacitance run left part of the matrix unprinted")
    if len(lone) != len(sizes) or min(lone.values()) <= 0:
        raise BenchError("the capacitance run did not print every lone MIM")
    return matrix, lone


def array_units(netlist):
    """MIMs of the array as model units: the termination units get bottom nets of their own,
    TERMP and TERMN, which stay on the references except for the full-scale level."""
    units = []
    for name, top, bottom, width, length in mims(subcircuit(netlist, "cap_array")):
        top, bottom = top.upper(), bottom.upper()
        if top not in FLOATING:
            top, bottom = bottom, top
        if top not in FLOATING or bottom not in measured_nets():
            raise BenchError(f"MIM {name} joins {top} and {bottom}, which the model does not know")
        units.append((name, top, bottom, width, length))
    for plate, reference in (("P", "VREFP"), ("N", "VREFN")):
        count = sum(1 for unit in units if unit[1:3] == (plate, reference))
        if count != 1:
            raise BenchError(f"the array holds {count} MIMs from {plate} to {reference}, not one termination unit")
    return units


def build_converter(array, matrix, lone, corner):
    """The model from the array's units (array_units) and the capacitance run."""
    nets = array_nets()
    measured = measured_nets()
    index = {net: position for position, net in enumerate(nets)}
    parasitic = np.zeros((len(nets), len(nets)))
    parasitic[:len(measured), :len(measured)] = matrix
    units = []
    for name, top, bottom, width, length in array:
        farad = lone[(width, length)]
        stamp(parasitic, index, top, bottom, -farad)
        if (top, bottom) in (("P", "VREFP"), ("N", "VREFN")):
            bottom = f"TERM{top}"
        units.append(Unit(name, top, bottom, width, length, farad))

    # The termination unit's own fringe to its bottom plate moves with it at full scale.
    # It hides in the plate-to-reference coupling, so we take the mean fringe of the
    # side's MSB units, whose bottom nets are their own.
    for plate, reference in (("P", "VREFP"), ("N", "VREFN")):
        fringe = unit_fringe(parasitic, index, units, plate)
        stamp(parasitic, index, plate, reference, -fringe)
        stamp(parasitic, index, plate, f"TERM{plate}", fringe)
    return Converter(tuple(nets), parasitic, tuple(units), corner=corner)


def unit_fringe(parasitic, index, units, plate):
    msb_nets = [f"D{plate}{bit}" for bit in (2, 1, 0)]
    count = sum(1 for unit in units if unit.top == plate and unit.bottom in msb_nets)
    if count == 0:
        raise BenchError(f"the array holds no MSB unit on {plate}")
    return -sum(parasitic[index[plate], index[net]] for net in msb_nets) / count


def transistor_levels(text):
    levels = dict(re.findall(r"^level (\d) error (\S+) LSBm", text, re.MULTILINE))
    if sorted(levels) != [str(k) for k in range(1, 9)]:
        raise BenchError("the dac run did not print levels 1 to 8")
    return np.array([float(levels[str(k)]) for k in range(1, 9)])


def noise_parts(folder, celsius):
    result = subprocess.run([sys.executable, str(ROOT / "tools/noise_estimate.py"), "--dir", str(folder),
                             "--temp", str(celsius)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"noise estimate failed: {result.stderr.strip()}")
    names = ("noise_follower_sampler_mv", "noise_az_release_mv", "noise_preamp_mv", "noise_latch_mv")
    return figures(result.stdout, names, "noise estimate")


def comparator_spread(header, netlist, folder, samples=COMPARATOR_SAMPLES):
    """Residual offsets at P - N of the comparator bench in mismatch samples 1 to samples, in volts."""
    offsets = []
    for seed in range(1, samples + 1):
        place = folder / f"comparator_sample_{seed}"
        sample_header = mismatch_header(header, seed, place / "header.spice")
        text = run(bench_deck("benches/comparator.sp", sample_header, netlist, CELLS), place, "comparator")
        offsets.append(figures(text, ("offset_signed_mv",), f"comparator sample {seed}")["offset_signed_mv"] / 1e3)
    return np.array(offsets)


def sample_sigma(values):
    """Sample sigma about the mean, and its upper 90 % confidence bound (chi-square,
    in the Wilson-Hilferty form, within 0.5 % of the tables at 10 and 20 samples)."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise BenchError(f"a sigma needs at least three finite samples, not {values.tolist()}")
    freedom = values.size - 1
    spread = 2 / (9 * freedom)
    lower_point = freedom * (1 - spread + Z_LOWER * math.sqrt(spread)) ** 3
    sigma = float(np.std(values, ddof=1))
    return sigma, sigma * math.sqrt(freedom / lower_point)


def measured_systematic(sampling_text, coarse_text, transistor):
    levels, errors = sampling_errors(sampling_text)
    coarse = coarse_errors(coarse_text)
    return Systematic(sampling_levels=tuple(levels.tolist()), sampling_errors=tuple(errors.tolist()),
                      coarse_gain=tuple(coarse[n][0] for n in range(1, 8)),
                      coarse_settling=tuple(coarse[n][1] for n in range(1, 8)),
                      shift_levels_lsbm=tuple(np.asarray(transistor, dtype=float).tolist()))


def sampling_unit(converter):
    units = [unit for unit in converter.units if (unit.top, unit.bottom) == ("P", "BS")]
    if not units:
        raise BenchError("the array holds no Cs unit")
    return units[0]


def coupling(converter, first, second):
    index = converter.index()
    return -converter.parasitic[index[first], index[second]]


def measure(environment, folder, column_yield):
    """The model at the corner from its block simulations, with the yield's terms when asked:
    (converter, transistor shift levels, comparator figures, sample offsets or None)."""
    header, netlist = environment["header"], environment["netlist"]

    # capacitances
    array = array_units(netlist)
    sizes = sorted({(width, length) for *_, width, length in array})
    text = run(capacitance_deck(header, netlist, sizes), folder / "capacitance", "capacitance")
    matrix, lone = read_capacitances(text, sizes)
    converter = build_converter(array, matrix, lone, environment["corner"])

    # transistor shift levels
    text = run(bench_deck("benches/dac.sp", header, netlist, CELLS), folder / "dac", "dac")
    transistor = transistor_levels(text)

    # comparator residual offset
    text = run(bench_deck("benches/comparator.sp", header, netlist, CELLS), folder / "comparator", "comparator")
    comparator = figures(text, ("offset_signed_mv", "alpha"), "comparator run")

    # noise
    run(bench_deck("benches/noise.sp", header, netlist, CELLS), folder / "noise", "run")
    noise = noise_parts(folder / "noise", float(environment["temp"]))
    sampled = math.hypot(noise["noise_follower_sampler_mv"], noise["noise_az_release_mv"]) / 1e3
    decision = math.hypot(noise["noise_preamp_mv"], noise["noise_latch_mv"]) / 1e3
    converter = replace(converter, offset_pn=comparator["offset_signed_mv"] / 1e3,
                        sampled_noise=sampled, decision_noise=decision)
    if not column_yield:
        return converter, transistor, comparator, None

    # comparator spread over mismatch samples
    offsets = comparator_spread(header, netlist, folder)
    sigma_pn, _ = sample_sigma(offsets)

    # systematic terms at x
    sampling_text = run(bench_deck("benches/sampling.sp", header, netlist, CELLS), folder / "sampling", "sampling")
    coarse_text = run(bench_deck("benches/coarse.sp", header, netlist, CELLS), folder / "coarse", "coarse")
    systematic = measured_systematic(sampling_text, coarse_text, transistor)
    return replace(converter, offset_sigma_pn=sigma_pn, systematic=systematic), transistor, comparator, offsets


def model_figures(converter, transistor, comparator):
    """The model rows and the parameters behind them."""
    gain, _ = converter.responses()

    # stretch row: the R4 case, a 0 to 400 mV sinusoid through the model with its noise
    scene = full_range_sinusoid()
    codes = converter.convert(scene, shift_map(*scene.shape), np.random.default_rng(SEED))
    psnr = psnr_db(scene, reconstruct(codes))

    model = converter.shift_errors()
    worst = converter.threshold_errors(DRAWS, SEED)
    return {
        "threshold_error_lsbm": float(worst.max()),
        "threshold_error_median_lsbm": float(np.median(worst)),
        "shift_agreement_lsbm": worst_difference(model, transistor),
        "psnr_db": psnr,
        "model_shift_error_lsbm": float(np.max(np.abs(model))),
        "transistor_shift_error_lsbm": float(np.max(np.abs(transistor))),
        "alpha_model": gain,
        "alpha_comparator": comparator["alpha"],
        "offset_x_mv": comparator["offset_signed_mv"] / gain,
        "noise_sampled_mv": converter.sampled_noise * 1e3,
        "noise_decision_mv": converter.decision_noise * 1e3,
        "c_unit_ff": sampling_unit(converter).farad * 1e15,
        "c_x_p_ff": converter.parasitic[converter.index()["XP"], converter.index()["XP"]] * 1e15,
        "c_x_n_ff": converter.parasitic[converter.index()["XN"], converter.index()["XN"]] * 1e15,
        "c_xp_p_ff": coupling(converter, "XP", "P") * 1e15,
        "c_xp_n_ff": coupling(converter, "XP", "N") * 1e15,
        "c_xn_p_ff": coupling(converter, "XN", "P") * 1e15,
        "c_xp_xn_ff": coupling(converter, "XP", "XN") * 1e15,
        "c_p_n_ff": coupling(converter, "P", "N") * 1e15,
        "c_fringe_p_ff": coupling(converter, "P", "TERMP") * 1e15,
        "c_fringe_n_ff": coupling(converter, "N", "TERMN") * 1e15,
    }


def yield_figures(converter, offsets):
    """The column yield at the sigma of the samples and at the upper end of its interval, with its terms."""
    gain, _ = converter.responses()
    sigma_pn, sigma_pn_high = sample_sigma(offsets)
    systematic = converter.systematic
    return {
        "column_yield_pct": converter.column_yield(YIELD_DRAWS, SEED),
        "column_yield_sigma_high_pct": replace(converter, offset_sigma_pn=sigma_pn_high).column_yield(YIELD_DRAWS, SEED),
        "comparator_sigma_pn_mv": sigma_pn * 1e3,
        "comparator_sigma_pn_high_mv": sigma_pn_high * 1e3,
        "comparator_sigma_x_mv": sigma_pn / gain * 1e3,
        "comparator_worst_sample_x_mv": float(np.max(np.abs(offsets))) / gain * 1e3,
        "offset_x_mv": converter.offset_pn / gain * 1e3,
        "systematic_worst_x_mv": systematic.worst() * 1e3,
        "sampling_error_x_mv": float(np.max(np.abs(systematic.sampling_errors))) * 1e3,
        "coarse_gain_error_x_mv": float(np.max(np.abs(systematic.coarse_gain))) * 1e3,
        "coarse_settling_error_x_mv": float(np.max(np.abs(systematic.coarse_settling))) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--yield", dest="column_yield", action="store_true",
                        help="the column yield, with the comparator's mismatch samples and the systematic decks")
    args = parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "temp")}
    except KeyError as missing:
        print(f"model bench: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    folder = Path(environment["dir"])
    try:
        converter, transistor, comparator, offsets = measure(environment, folder, args.column_yield)
    except (SimulationError, BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    extra = {"transistor_shift_errors_lsbm": transistor.tolist()}
    if args.column_yield:
        figures_out = yield_figures(converter, offsets)
        extra["comparator_sample_offsets_pn_v"] = offsets.tolist()
    else:
        figures_out = model_figures(converter, transistor, comparator)
        extra["model_shift_errors_lsbm"] = converter.shift_errors().tolist()
        for k, (mine, theirs) in enumerate(zip(extra["model_shift_errors_lsbm"], transistor), start=1):
            print(f"level {k}: model {mine:+.4f} LSBm, transistors {theirs:+.4f} LSBm")
    write_params(folder / "params.json", converter, extra)
    print(f"Model at {environment['corner']}, parameters in {folder / 'params.json'}")
    for name, value in figures_out.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

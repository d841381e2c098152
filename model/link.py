# ==============================================================================
# link.py  Link model of the receive path at one corner
# ==============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ginslice import MeasureError, ber, datafile, fit, path, simulate  # noqa: E402
from ginslice.response import at_frequency, input_noise, lower_cutoff, upper_cutoff  # noqa: E402

# Draws of the kit's mismatch sections; each seed is one part.
SEEDS = tuple(range(1, 31))

# zeros and poles of the fits, and their band
SLICE_ORDER = (2, 4)
UNIT_ORDER = (2, 4)
FIT_BAND = (1e6, 10e9)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def fitted(frequency, response, order):
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    return fit.fit(frequency[inside], response[inside], *order)


def main():
    corner = simulate.corner_from_environment()
    wiring = core_wiring(corner.netlist.read_text())
    offsets = run_blocks(corner, wiring)
    for name, value in wiring.items():
        figure(name.replace("cw_", "wire_") + "_ff", value * 1e15)
    for name, value in evaluate(corner.folder, offsets).items():
        figure(name, value)


def core_wiring(netlist):
    """Wire capacitance that the drawn core adds to a slice output and to out.

    A slice output's own part is already in the extracted slice, so only the
    core's excess over it counts. With the schematic core the decks keep
    their wire estimates.
    """
    if not simulate.extracted(netlist, "ginslice_core"):
        return {}
    outputs = [simulate.net_capacitance(netlist, "ginslice_core", f"s{piece}")
               for piece in range(1, path.PIECES + 1)]
    own = simulate.net_capacitance(netlist, "ginslice_tia", "out")
    return {"cw_slice": max(np.mean(outputs) - own, 0.0),
            "cw_sum": simulate.net_capacitance(netlist, "ginslice_core", "out")}


def run_blocks(corner, wiring):
    """Block runs, the transistor path and the mismatch draws; the offsets in V."""
    folder = corner.folder

    # nominal operating point, the start of every draw
    simulate.run("offset.sp", folder / "offset", corner.header, corner.netlist)
    guess = folder / "offset" / "nodeset.inc"
    guess.write_text(simulate.nodeset(simulate.node_voltages(folder / "offset" / "op.raw")))

    # block runs with the wiring of the drawn core
    simulate.run("slice.sp", folder / "slice", corner.header, corner.netlist, parameters=wiring)
    sum_wiring = {"cw_sum": wiring["cw_sum"]} if wiring else {}
    simulate.run("adderunit.sp", folder / "adder", corner.header, corner.netlist,
                 parameters=sum_wiring)
    simulate.run("noise.sp", folder / "path", corner.header, corner.netlist)

    # offset over the mismatch draws
    offsets = []
    header = corner.header.read_text()
    for seed in SEEDS:
        draw = folder / f"offset_{seed}"
        draw.mkdir(parents=True, exist_ok=True)
        (draw / "header.spice").write_text(simulate.mismatch_header(header, seed))
        log = simulate.run("offset.sp", draw, draw / "header.spice", corner.netlist, [guess])
        offsets.append(simulate.printed(log, "offset_mv") * 1e-3)
    np.savetxt(folder / "offsets.dat", np.column_stack((SEEDS, offsets)), fmt=["%d", "%.9e"],
               header="seed offset", comments="")
    return np.array(offsets)


def evaluate(folder, offsets):
    """Fits, composed path, noise, offset and sensitivity, as named figures."""

    # fits
    frequency, response = fit.read_response(folder / "slice" / "slice_response.dat")
    slice_transfer = fitted(frequency, response, SLICE_ORDER)
    frequency, response = fit.read_response(folder / "adder" / "unit_response.dat", "gre", "gim")
    unit_transfer = fitted(frequency, response, UNIT_ORDER)

    # transistor path
    measured = datafile.read(folder / "path" / "noise_ac.dat", ["zmag"], scale="frequency")
    level = 20 * np.log10(measured["zmag"])
    midband = at_frequency(measured["frequency"], measured["zmag"], path.MIDBAND)
    path_bandwidth = upper_cutoff(measured["frequency"], level, midband) / 1e6
    path_low_cutoff = lower_cutoff(measured["frequency"], level, midband)
    spectrum = datafile.read(folder / "path" / "noise.dat", ["onoise"], scale="frequency")
    path_noise = input_noise(spectrum["frequency"], spectrum["onoise"],
                             measured["frequency"], measured["zmag"])

    # composed path
    high_pass = path.loop_high_pass(path_low_cutoff)
    transfer = path.receive_path(slice_transfer, unit_transfer, high_pass)
    bandwidth = transfer.upper_cutoff() / 1e6

    # noise
    frequency, density = ber.read_spectrum(folder / "slice" / "slice_noise.dat")
    density = path.output_density(frequency, density, unit_transfer, high_pass)
    sigma = ber.output_sigma(frequency, density)

    # threshold offset
    offset_mean, offset_sigma = np.mean(offsets), np.std(offsets, ddof=1)
    threshold_offset = abs(offset_mean) + 3 * offset_sigma

    # sensitivity
    link = path.sensitivity(transfer, sigma, threshold_offset)

    named = path.slice_parameters(slice_transfer)
    return {
        "slice_rt_dbohm": 20 * np.log10(abs(named["rt_ohm"])),
        "slice_f0_mhz": named["f0_mhz"],
        "slice_q": named["q"],
        "slice_fit_error_pct": 100 * slice_transfer.error,
        "unit_gain": abs(unit_transfer.dc_gain),
        "unit_fit_error_pct": 100 * unit_transfer.error,
        "zt_dbohm": 20 * np.log10(abs(transfer.response(np.array([path.MIDBAND]))[0])),
        "bw_model_mhz": bandwidth,
        "bw_path_mhz": path_bandwidth,
        "bw_error_pct": 100 * abs(bandwidth - path_bandwidth) / path_bandwidth,
        "noise_model_ua": path.input_noise(frequency, density, transfer) * 1e6,
        "noise_path_ua": path_noise,
        "sigma_out_mv": sigma * 1e3,
        "offset_mean_mv": offset_mean * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "threshold_offset_mv": threshold_offset * 1e3,
        "q_factor": link["q"],
        "sensitivity_dbm": link["power_dbm"],
    }


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

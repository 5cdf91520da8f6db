#!/usr/bin/env python3
"""False wakes on supply ripple and noise"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ber import NO_CARRIER_DBM, NOISE_DECK, NOISE_STEP, RIPPLE_STEPS, equivalent_density, noise_sigma, ripple_phase
from eye import need, run
from eyemeasure import MeasureError as BlockError, read_columns
from wake import MODEL_NODES, PATTERN, PATTERN_NODES, RESET_RELEASE, Case, compile_image, control_file, run_deck
from wakemeasure import MeasureError, pulses, read_vcd, rising_edges
import modelparams

ROOT = Path(__file__).resolve().parent.parent

# Record
IDLE_TIME = 10e-3
NOISE_SEED = 71
RIPPLE_MV = 10

IDLE_DECK = """* Correlator on the receiver model with no carrier
.control
pre_osdi {osdi}
.endc
.include {header}
.include {netlist}

* No carrier, noise at the model's input, stepped supply ripple
vlevel level 0 {no_carrier}
vnoise noise 0 dc 0 trrandom(2 {step} 0 {sigma} 0)
bsup vdd 0 v = {vdd} + {ripple}*sin(2*pi*({phase}))
.options seed={seed}
{model}

* Correlator input buffer
xload dbuf dout vdd 0 sg13g2_buf_1
abridge [dbuf] [din] bridge
.model bridge adc_bridge(in_low={half} in_high={half})

acontrol [clk rst_n {pattern_nodes}] control
.model control d_source(input_file="{control}")
adut [clk rst_n din {pattern_nodes}] [wake] correlator
.model correlator d_cosim simulation="ivlng" sim_args=["{image}"]

.control
set num_threads=1
save v(slicer) v(dout)
tran {step} {stop} 0 {step}
meas tran slicer_high max v(slicer) from={release} to={stop}
let slicer_high_mv = slicer_high*1e3
print slicer_high_mv
eprvcd clk rst_n din wake > idle.vcd
.endc
.end
"""


def idle_steps(release, length, count):
    """Start times of the ripple steps: the first from time 0, the others evenly after release"""
    if count <= 0 or length <= 0:
        raise MeasureError(f"{count} ripple steps over {length} s")
    return [0.0] + [release + index * length / count for index in range(1, count)]


def count_after(changes, release):
    """High pulses and rising edges that start after release"""
    if not changes:
        raise MeasureError("the signal has no value")
    return (sum(1 for rise, _ in pulses(changes) if rise > release),
            sum(1 for rise in rising_edges(changes) if rise > release))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"idle: {error.args[0]} is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("idle: the noise is an estimate from .noise of the transistors at this corner, injected "
          "at the model's input as seeded trrandom", file=sys.stderr)

    # Noise of the transistors
    receiver = (ROOT / "ip" / "instar_afe.sp").read_text().splitlines(keepends=True)
    (folder / "instar_afe.sp").write_text("".join(line for line in receiver
                                                  if not line.lower().startswith(".include core.sp")))
    print(f"idle: .noise of the receiver at {corner}", file=sys.stderr)
    values = run(NOISE_DECK.format(header=header, netlist=netlist, root=ROOT), "idle_noise.sp", folder)
    det_rest_v, noise_mv, density_nv = need(values, ["det_rest_v", "noise_mv", "density_nv"], "idle_noise.sp")
    if not 0.1 < det_rest_v < 0.35:
        raise MeasureError(f"detector at rest {det_rest_v} V: a false operating point")
    gain = read_columns(folder / "ber_gain.txt", ["frequency", "gain_squared"])
    injected_nv = equivalent_density(noise_mv * 1e-3, gain["frequency"], gain["gain_squared"]) * 1e9
    sigma = noise_sigma(injected_nv * 1e-9, NOISE_STEP)

    # Model without its detector run, since no carrier reaches it
    # With no mark for 10 ms the offset loop senses, as it does in the receiver.
    print(f"idle: block runs of the model at {corner}", file=sys.stderr)
    params = modelparams.block_params(header, netlist, folder, corner, carrier=False)
    osdi = modelparams.compile_model(folder)
    model = modelparams.model_lines(params, name="xafe", nodes=MODEL_NODES, vdd0=vdd, sensing=1)

    # Correlator listening for its pattern
    image = compile_image(folder)
    stop = RESET_RELEASE + IDLE_TIME
    case = Case("idle", "idle", [], IDLE_TIME, pattern=PATTERN, wakes=0, start=RESET_RELEASE)
    control = folder / "idle_control.txt"
    control.write_text(control_file([case], stop))
    starts = idle_steps(RESET_RELEASE, IDLE_TIME, len(RIPPLE_STEPS))
    deck = IDLE_DECK.format(osdi=osdi, header=header, netlist=netlist, no_carrier=NO_CARRIER_DBM,
                            step=f"{NOISE_STEP:.9g}", sigma=f"{sigma:.6g}", vdd=vdd, ripple=f"{RIPPLE_MV * 1e-3:g}",
                            phase=ripple_phase(RIPPLE_STEPS, starts), model=model, half=vdd / 2,
                            pattern_nodes=PATTERN_NODES, control=control.name, image=image, seed=NOISE_SEED,
                            stop=f"{stop:.9g}", release=f"{RESET_RELEASE:.9g}")
    print(f"idle: {IDLE_TIME * 1e3:g} ms with {RIPPLE_MV} mV ripple and {injected_nv:.4g} nV/sqrt(Hz)",
          file=sys.stderr)
    text, log = run_deck(folder, "idle", deck)
    high = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("slicer_high_mv")]
    if len(high) != 1:
        raise MeasureError("idle.sp printed no slicer_high_mv")
    signals = read_vcd(text, ["din", "wake"])
    wakes, _ = count_after(signals["wake"], RESET_RELEASE)
    _, marks = count_after(signals["din"], RESET_RELEASE)

    figures = {
        "density_nv": density_nv,
        "injected_nv": injected_nv,
        "noise_mv": noise_mv,
        "slicer_high_mv": high[0],
        "false_marks": marks,
        "idle_ms": IDLE_TIME * 1e3,
        "wakes": wakes,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BlockError) as error:
        sys.exit(f"idle: {error}")

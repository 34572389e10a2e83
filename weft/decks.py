"""Deck pieces shared by the loop and power runs."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build/cosim/weft_cosim.so"
INVERTER = "line_driver"

# Inverter with the kit's INVx1 devices (3 fins each) and no extracted wiring. The
# kit cell's parasitic network, with time constants far below a picosecond, stalls
# the time step at every edge.
DRIVER = [".subckt line_driver vss vdd a y",
          "Nn y a vss vss nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07",
          "Np y a vdd vdd pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07",
          "Cw y vss {cwire*cfac}",
          ".ends line_driver"]

# Logic lines that reach the analog core, named as pll_core's ports
# The DAC lines are the logic's registered decode of the code, five binary lines and one
# line for each unary cell, each low while its source steers.
BINARY_LINES = 5
UNARY_LINES = 31
CODE = [f"bitb{i}" for i in range(BINARY_LINES)] + [f"unitb{i}" for i in range(1, UNARY_LINES + 1)]
SEG = [f"seg{i}" for i in range(15)]
TRIM = [f"trim{i}" for i in range(4)]
RATIO = [f"r{i}" for i in range(5)]

# Vectors of the co-simulation wrapper, most significant bit first as d_cosim lists them
# The DAC lines leave on a port of their own after the others, since the shim reads a
# port of at most 64 bits.
OUTPUT_BITS = (["state2", "state1", "state0", "lock"] + RATIO[::-1] + ["bias_fast", "bias_en", "cp_en"]
               + TRIM[::-1] + SEG[::-1] + CODE[::-1])
INPUT_BITS = ["fbclk", "early", "ref"]


def header(corner, title, levels=(), nodeset=None, solver="klu", method="trap", shunt="1e9",
           iteration_limits=True):
    """Title, corner set-up, cells and levels for a deck of this corner.

    The operating point converges only with a shunt on every node and guesses
    for the bias and control nets, because the divider's latches, the detector
    and the flop have several states at mid-rail clocks. solver is "klu" or
    "sparse", ngspice's default, and method "trap" or "gear". iteration_limits
    raises the operating point's iteration limits to 1000.
    """
    if solver not in ("klu", "sparse"):
        raise ValueError(f"unknown solver {solver!r}")
    if method not in ("trap", "gear"):
        raise ValueError(f"unknown integration method {method!r}")
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'levels' / (name + '.sp')}" for name in levels]
    lines += DRIVER
    guesses = {"vbp": 0.48, "vctl": 0.4, **(nodeset or {})}
    lines += ["Vdd vdd 0 {vdd}",
              ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in guesses.items()),
              f".options method={method} " + ("klu " if solver == "klu" else "")
              + ("itl1=1000 itl6=1000 " if iteration_limits else "") + f"rshunt={shunt}"]
    return lines


def level(bits):
    """DC sources that hold logic lines at a code: bits maps a line to 0 or 1.

    Each level is a parameter (bit_LINE), so that alterparam and reset can
    change it and start the next run from a fresh operating point.
    """
    lines = [f".param bit_{line}={value}" for line, value in bits.items()]
    lines += [f"V{line} {line} 0 {{vdd*bit_{line}}}" for line in bits]
    return lines


def code_bits(code):
    """The DAC line levels for a whole code, 0 where a source steers.

    Binary line b is low when code bit b is set, and unary line i when code[9:5] >= i.
    """
    if not 0 <= code < 1024:
        raise ValueError(f"code {code} lies outside 0 to 1023")
    levels = {f"bitb{i}": 1 - ((code >> i) & 1) for i in range(BINARY_LINES)}
    levels.update({f"unitb{i}": int(code >> BINARY_LINES < i) for i in range(1, UNARY_LINES + 1)})
    return levels


def band_bits(band):
    """Thermometer segments for a band: band b switches in segments 0 to b-1."""
    return {line: int(i < band) for i, line in enumerate(SEG)}


def ratio_bits(ratio):
    return {line: (ratio >> i) & 1 for i, line in enumerate(RATIO)}


def trim_bits(trim):
    return {line: (trim >> i) & 1 for i, line in enumerate(TRIM)}


def boot_levels(band, trim, code, ratio):
    """Logic line levels (0 or 1) that the co-simulation wrapper drives while it boots.

    The wrapper presents the lines as they leave BIAS, so the bias is on, its
    filter is no longer bypassed and the pump is parked.
    """
    levels = {**code_bits(code), **band_bits(band), **trim_bits(trim), **ratio_bits(ratio)}
    levels.update({"cp_en": 0, "bias_en": 1, "bias_fast": 0})
    return levels


def logic(used, clock="ref_a", fb="fb_a", early="early"):
    """The control logic in d_cosim, with each used output through a kit inverter.

    The bridges drive the inverted level, so each kit inverter restores it and
    the analog input sees a real edge from a real output stage. The divided
    clock and the early line each carry one kit inverter's gate as the logic's
    input load.
    """
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM} is missing; run 'make build'")
    inputs = {"ref": clock, "early": early, "fbclk": fb}
    lines = [f'.model weft_ctrl d_cosim simulation="{COSIM}" delay=10p',
             ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} "
             "rise_delay=1e-12 fall_delay=1e-12",
             ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} "
             "t_rise=20p t_fall=20p input_load=0",
             "Ain [" + " ".join(inputs[name] for name in INPUT_BITS) + "] ["
             + " ".join(f"d_{name}" for name in INPUT_BITS) + "] to_logic",
             "Actrl [" + " ".join(f"d_{name}" for name in INPUT_BITS) + "] ["
             + " ".join(f"q_{name}" for name in OUTPUT_BITS) + "] weft_ctrl",
             "Aout [" + " ".join(f"~q_{name}" for name in used) + "] ["
             + " ".join(f"nb_{name}" for name in used) + "] to_analog"]
    lines += [f"Xdrv_{name} 0 vdd nb_{name} {name} {INVERTER}" for name in used]

    # Load the logic's inputs with a kit gate each
    for name, node in (("fbclk", fb), ("early", early)):
        lines += [f"Xgate_{name} 0 vdd {node} gate_{name} {INVERTER}",
                  f"Cw_gate_{name} gate_{name} 0 {{cwire*cfac}}"]
    return lines


def initial_levels(levels, vdd):
    """An .ic line that holds logic lines at their levels while the operating point is solved.

    The co-simulation drives its outputs only once the transient starts, so
    without it every line would start low and kick the DAC and the bias.
    """
    return ".ic " + " ".join(f"v({line})={vdd * value:.4f}" for line, value in levels.items())


# Early clock pulse that puts the detector in a known state. The operating point
# can leave both halves set, and the detector then swallows an edge every cycle.
EARLY_PULSE = (0.3e-9, 0.5e-9)


def reference(first_edge_s, period_s=3.2e-9, node="ref_a", step=None):
    """Reference clock with 20 ps edges through a driver, after one early pulse.

    step, when given, is (edge index, delay, edge count): that edge and every
    later one come the delay late, and the clock stops after the count.
    """
    high = period_s / 2 - 20e-12
    start, stop = EARLY_PULSE
    if step is None:
        source = f"pulse({{vdd}} 0 {first_edge_s:.6e} 20p 20p {high:.6e} {period_s:.6e})"
    else:
        index, delay, count = step
        if not 0 <= index < count:
            raise ValueError(f"step at edge {index} of {count}")
        points = ["0 {vdd}"]
        for n in range(count):
            edge = first_edge_s + n * period_s + (delay if n >= index else 0.0)
            points += [f"{edge:.6e} {{vdd}}", f"{edge + 20e-12:.6e} 0",
                       f"{edge + 20e-12 + high:.6e} 0", f"{edge + 40e-12 + high:.6e} {{vdd}}"]
        source = "pwl(" + " ".join(points) + ")"
    return [f"Vref ref_mid 0 {source}",
            f"Vref_early ref_src ref_mid pwl(0 0 {start:.4e} 0 {start + 20e-12:.4e} {{-vdd}} "
            f"{stop:.4e} {{-vdd}} {stop + 20e-12:.4e} 0)",
            f"Xref_inv 0 vdd ref_src {node} {INVERTER}",
            f"Cw_ref {node} 0 {{cwire*cfac}}"]


def held_pump():
    """The pump with both sides off and enabled, its output into vctl through a current probe."""
    return ["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
            "Vcp_en cp_en 0 {vdd}"] + pump_into_vctl()


def pump_into_vctl():
    """The pump's instance, its output into vctl through the current probe vcp."""
    return ["Xcp up upb dn dnb cp_en " + " ".join(TRIM) + " vctl_cp vdd 0 cp",
            "Vcp vctl_cp vctl 0"]


def detector_and_pump():
    """The clocks through kit inverters into the detector, the retiming flop and the pump, as
    in the loop, with each clock line's wire load."""
    return [f"Xref_inv 0 vdd ref_src ref {INVERTER}",
            f"Xfb_inv 0 vdd fb_src fb {INVERTER}",
            "Cw_ref ref 0 {cwire*cfac}",
            "Cw_fb fb 0 {cwire*cfac}",
            "Xpfd ref fb up upb dn dnb vdd 0 pfd",
            "Xbbpd ref fb early vdd 0 bbpd",
            f"Xgate_early 0 vdd early gate_early {INVERTER}",
            "Cw_early early 0 {cwire*cfac}"] + pump_into_vctl()

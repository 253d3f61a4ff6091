"""Parameter include of the Vouta real-number model.

model/vouta_model.sv includes vouta_model_params.svh from the include path
(iverilog -I DIR). Icarus takes no unpacked array parameters, so the tables are
functions that return one entry, and the scalars are localparams. Every value is
in volts or seconds.

    localparam int  SEED = 1;                  // seed of $dist_normal
    localparam real COARSE_NOISE = 0.0;        // input-referred rms, V
    localparam real FINE_NOISE = 0.0;
    localparam real SAMPLE_TO_PHI1 = 4.5e-10;  // and COARSE_T0, COARSE_TAU,
                                               // DONE1_DELAY, PHI2_DELAY, FINE_T0,
                                               // FINE_TAU, DONE2_DELAY, RESET_DELAY

    // TAP(0) = VREFN ... TAP(32) = VREFP
    function automatic real TAP(input int k);
        real values [0:32];
        values = '{0.5, 0.525, ..., 1.3};
        return values[k];
    endfunction

    // offset of coarse comparator 1..7 at trim point 0..7
    function automatic real COARSE_OFFSET(input int comparator, input int point);
        real values [0:7];
        case (comparator)
            1: values = '{-0.04095, ..., 0.04095};
            ...
        endcase
        return values[point];
    endfunction

    // offset of fine comparator 1..3 at range index 0..2 (ranges 0, 4, 7), trim point 0..7
    function automatic real FINE_OFFSET(input int comparator, input int range_index,
                                        input int point);
        real values [0:7];
        case (comparator)
            1: case (range_index)
                   0: values = '{...};
                   ...
               endcase
            ...
        endcase
        return values[point];
    endfunction

The trim points are the codes 0, 15, 16, 31, 32, 47, 48 and 63. An offset entry is
the whole input-referred offset at that code (raw offset plus trim), positive when
the comparator needs a higher input to go high.
"""

import math

TRIM_CODES = (0, 15, 16, 31, 32, 47, 48, 63)
TAPS = 33
COARSE = 7
FINE = 3
FINE_RANGES = (0, 4, 7)
TIMING = ("SAMPLE_TO_PHI1", "COARSE_T0", "COARSE_TAU", "DONE1_DELAY", "PHI2_DELAY",
          "FINE_T0", "FINE_TAU", "DONE2_DELAY", "RESET_DELAY")

# Budget timing at ss, 1.71 V (architecture timing table), 12.5 mV overdrive
BUDGET_TIMING = {
    "SAMPLE_TO_PHI1": 0.45e-9,
    "COARSE_T0": 0.78e-9,
    "COARSE_TAU": 0.05e-9,
    "DONE1_DELAY": 0.45e-9,
    "PHI2_DELAY": 0.85e-9,
    "FINE_T0": 0.425e-9,
    "FINE_TAU": 0.04e-9,
    "DONE2_DELAY": 0.35e-9,
    "RESET_DELAY": 0.3e-9,
}

IDEAL_TRIM_STEP = 1.3e-3


def ideal_taps(vrefn=0.5, vrefp=1.3):
    """Taps of a ladder of 32 equal segments."""
    return [vrefn + k * (vrefp - vrefn) / 32 for k in range(TAPS)]


def linear_trim(raw_offset=0.0, step=IDEAL_TRIM_STEP):
    """Offsets at the trim points of a linear trim centred between codes 31 and 32."""
    return [raw_offset + (code - 31.5) * step for code in TRIM_CODES]


def ideal(coarse_raw=None, fine_raw=None):
    """Parameters of an ideal ladder and linear trims, with optional raw offsets."""
    coarse_raw = coarse_raw or [0.0] * COARSE
    fine_raw = fine_raw or [0.0] * FINE
    return {
        "taps": ideal_taps(),
        "coarse_offset": [linear_trim(offset) for offset in coarse_raw],
        "fine_offset": [[linear_trim(offset)] * len(FINE_RANGES) for offset in fine_raw],
        "coarse_noise": 0.0,
        "fine_noise": 0.0,
        "seed": 1,
        "timing": dict(BUDGET_TIMING),
    }


def literal(value):
    """A SystemVerilog real literal; fails on values that are not finite."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"parameter value {value} is not finite")
    text = f"{value:.10g}"
    if "e" not in text and "." not in text:
        text += ".0"
    return text


def pattern(values, count):
    if len(values) != count:
        raise ValueError(f"expected {count} values, found {len(values)}")
    return "'{" + ", ".join(literal(value) for value in values) + "}"


def render(params, title="Vouta model parameters"):
    """Text of the include file."""
    timing = params["timing"]
    missing = [name for name in TIMING if name not in timing]
    if missing:
        raise ValueError(f"timing lacks {', '.join(missing)}")
    if len(params["coarse_offset"]) != COARSE or len(params["fine_offset"]) != FINE:
        raise ValueError("expected 7 coarse and 3 fine offset tables")
    seed = int(params["seed"])

    lines = [f"// {title}", ""]
    lines.append(f"localparam int SEED = {seed};")
    lines.append(f"localparam real COARSE_NOISE = {literal(params['coarse_noise'])};")
    lines.append(f"localparam real FINE_NOISE = {literal(params['fine_noise'])};")
    for name in TIMING:
        lines.append(f"localparam real {name} = {literal(timing[name])};")

    lines += ["", "function automatic real TAP(input int k);",
              f"    real values [0:{TAPS - 1}];",
              f"    values = {pattern(params['taps'], TAPS)};",
              "    return values[k];", "endfunction"]

    lines += ["", "function automatic real COARSE_OFFSET(input int comparator, input int point);",
              "    real values [0:7];", "    case (comparator)"]
    for index, table in enumerate(params["coarse_offset"]):
        lines.append(f"        {index + 1}: values = {pattern(table, len(TRIM_CODES))};")
    lines += ["    endcase", "    return values[point];", "endfunction"]

    lines += ["", "function automatic real FINE_OFFSET(input int comparator, input int range_index,",
              "                                    input int point);",
              "    real values [0:7];", "    case (comparator)"]
    for index, ranges in enumerate(params["fine_offset"]):
        if len(ranges) != len(FINE_RANGES):
            raise ValueError("each fine comparator needs tables at ranges 0, 4 and 7")
        lines += [f"        {index + 1}: case (range_index)"]
        for position, table in enumerate(ranges):
            lines.append(f"               {position}: values = {pattern(table, len(TRIM_CODES))};")
        lines.append("           endcase")
    lines += ["    endcase", "    return values[point];", "endfunction", ""]
    return "\n".join(lines)


def write(path, params, title="Vouta model parameters"):
    text = render(params, title)
    with open(path, "w") as handle:
        handle.write(text)
    return path

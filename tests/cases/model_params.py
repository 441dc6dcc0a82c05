#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_params.py : writes the loop model's hand-made parameter sets
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Nominal figures
# ----------------------------------------------------------------------------
# Trim law: code 59 flips at 10.025 ns and the 127 codes span 1.76 in RC.
CODE_LOCK    = 59
FLIP_LOCK_NS = 10.025
TRIM_SPAN    = 1.76

# Pump: 19.3 and 18.7 uA tracking, 91 fC for the up pulse, HI step 1.997.
Q_UP_FC      = 91.0
Q_DN_FC      = 91.0 * 18.7 / 19.3
HI_STEP      = 1.997

# Oscillator law: bands 0.65% apart, band 16 at 3.2 GHz at 0.9 V, a band's
# frequency f16 (1 + A dv - C dv^2) with dv = VCTRL - 0.9 V.
BAND_STEP    = 0.0065
F_BAND16     = 3.2e9
SLOPE_A      = 0.035
CURVE_C      = 0.010
FINE_BANDS   = range(12, 21)
FINE_VCTRL   = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
COARSE_VCTRL = [0.3, 0.9, 1.5]


def osc_freq(band, vctrl, scale):
    dv = vctrl - 0.9
    return scale * F_BAND16 * (1 + BAND_STEP) ** (16 - band) * (1 + SLOPE_A * dv - CURVE_C * dv * dv)


def write_set(path, title, osc_scale, note=()):
    ratio = TRIM_SPAN ** (1 / 127)
    p0 = FLIP_LOCK_NS / ratio ** CODE_LOCK
    rule = "# " + "-" * 76
    lines = [
        rule,
        f"# {Path(path).name} : {title}",
        rule,
        "# Written by model_params.py. Hand-made, not read from one run.",
        "# Trim, pump, ripple and start figures follow the tt results in the",
        "# hammock-clock overview, section 2 (ramp, ripple, loop and coldstart",
        "# benches, schematic). The window and the osc law follow the loop design",
        "# of the architecture, section 3. The A/B difference and the pump's rails",
        "# are set by hand.",
        *[f"# {line}" for line in note],
        "corner      tt",
        "vdd_v       1.8",
        f"ramp_law    {p0:.6f} {ratio:.8f}",
        f"ramp_code   {CODE_LOCK} {FLIP_LOCK_NS}",
        "ab_ps       1.0",
        "window_ps   8.0",
        f"q_up_fc     {Q_UP_FC:.2f}",
        f"q_dn_fc     {Q_DN_FC:.2f}",
        f"q_up_hi_fc  {Q_UP_FC * HI_STEP:.2f}",
        f"q_dn_hi_fc  {Q_DN_FC * HI_STEP:.2f}",
        "c_total_pf  44.0",
        "ripple_mv   2.77",
        "pre_v       0.9",
        "vctrl_min_v 0.2",
        "vctrl_max_v 1.6",
        "start_us    0.156",
    ]
    for band in range(32):
        for vctrl in FINE_VCTRL if band in FINE_BANDS else COARSE_VCTRL:
            lines.append(f"osc         {band:2d} {vctrl:.1f} {osc_freq(band, vctrl, osc_scale):.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Sets
# ----------------------------------------------------------------------------
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
write_set(folder / "model_nominal.txt", "loop model parameters, nominal tt set", 1.0)
write_set(folder / "model_band_unreachable.txt", "loop model parameters, every band 20% fast", 1.2,
          ["Every osc point is 1.2 times the nominal set's, so band 31 runs at",
           "3.38 GHz at the pump's lower rail and no band reaches 3.2 GHz."])

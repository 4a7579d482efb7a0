#!/usr/bin/env python3
"""Chain bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures import FigureError, need, read_measures, worst  # noqa: E402

FULL_SCALE_V = 2.0
GAIN = 4.0
FRAMES = 4
ZERO_FRAMES = (1, 4)
GROUP_COLUMNS = 8
STROBES = 6
LINES = ("vcm", "vbp", "vbpc", "vbn", "vbnc")


def frame_error_v(measures, frame):
    """Output error of one frame against 4 (Vrst - Vsig), in volts."""
    ideal = GAIN * (need(measures, f"vrst_frame{frame}") - need(measures, f"vin_frame{frame}"))
    return need(measures, f"vdiff_frame{frame}") - ideal


def figures(measures):
    result = {}

    # offset from the worse zero frame
    offsets = [frame_error_v(measures, frame) / GAIN * 1e3 for frame in ZERO_FRAMES]
    result["offset_mv"] = worst(offsets)
    for frame, offset in zip(ZERO_FRAMES, offsets):
        result[f"offset_frame{frame}_mv"] = offset

    # worst frame error against full scale
    errors = [frame_error_v(measures, frame) for frame in range(1, FRAMES + 1)]
    result["error_pct"] = max(abs(error) for error in errors) / FULL_SCALE_V * 100
    for frame, error in enumerate(errors, 1):
        result[f"error_frame{frame}_pct"] = error / FULL_SCALE_V * 100

    # trim time from supply and bias current
    result["trim_done_us"] = (need(measures, "t_done") - need(measures, "t_appear")) * 1e6

    # column power with its share of the bias cell
    share = (need(measures, "i_bias") + need(measures, "i_ref")) / GROUP_COLUMNS
    analog = need(measures, "supply_v") * (need(measures, "i_col") + share)
    result["power_uw"] = (analog + need(measures, "supply_vddd") * need(measures, "i_cold")) * 1e6

    # final code
    threshold = need(measures, "logic_high") / 2
    code = sum(2**bit for bit in range(6) if need(measures, f"code_bit{bit}") > threshold)
    result["trim_code"] = code
    result["code_at_rail"] = int(code in (0, 63))

    # common mode and bias lines in the first frame
    result["cm_frame1_mv"] = need(measures, "cm_frame1") * 1e3
    result["vcm_frame1_v"] = need(measures, "vcm_frame1")

    # a bypassed search makes no strobes, so there is nothing to read at them
    bypassed = need(measures, "trim_bypassed")
    if bypassed not in (0, 1):
        raise FigureError(f"measure trim_bypassed is {bypassed:g}, not 0 or 1")
    if bypassed:
        return result

    # common mode during the search
    strobes = [need(measures, f"cm_strobe{index}") * 1e3 for index in range(1, STROBES + 1)]
    for index, value in enumerate(strobes, 1):
        result[f"cm_strobe{index}_mv"] = value
    result["cm_strobe_worst_mv"] = worst(strobes)

    # bias lines at the first strobe
    result["vcm_strobe1_v"] = need(measures, "vcm_strobe1")
    for line in LINES:
        result[f"{line}_dev_mv"] = (need(measures, f"{line}_strobe1") - need(measures, f"{line}_final")) * 1e3
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"chain_post: reading {log}", file=sys.stderr)
    try:
        result = figures(read_measures(log.read_text()))
    except (OSError, FigureError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

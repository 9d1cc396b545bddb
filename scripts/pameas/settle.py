"""Settling of a node after an edge."""

import numpy as np


class SettleError(ValueError):
    pass


# the gate lines that the wake and power-up decks watch, in each load state's copy of the top level
GATES = {
    "ab": ["gp", "gn"],
    "cascode": ["cgp", "cgn"],
}
COPIES = ["xff", "xbo"]


def core_gate(plot, copy, node):
    """A net of the power stage inside pa_core, by the schematic's name or the extracted netlist's."""
    for name in (f"v({copy}.xcore.xstage.{node})", f"v({copy}.xcore.xstage_{node})"):
        if name in plot:
            return plot[name]
    raise KeyError(f"no vector for {copy}.xcore.xstage.{node} in either spelling")


def settling_time(time, values, edge, tolerance, final=None, final_at=None):
    """Time from edge until values stay within tolerance of final.

    final defaults to the value at final_at (or the last sample). A node that is
    still outside the band at the end of the record has not settled and raises.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise SettleError("time and values differ in shape or are empty")
    if not time[0] <= edge < time[-1]:
        raise SettleError(f"edge at {edge:.4g} s lies outside the record")
    stop = time[-1] if final_at is None else final_at
    if stop > time[-1] * (1 + 1e-12) or stop <= edge:
        raise SettleError(f"final time {stop:.4g} s lies outside the record")
    if final is None:
        final = float(np.interp(stop, time, values))
    inside = (time >= edge) & (time <= stop)
    span_time = time[inside]
    outside = np.abs(values[inside] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == len(span_time) - 1:
        raise SettleError("the node is still outside the band at the end")
    # interpolate the exit from the band between the last outside sample and the next
    t0, t1 = span_time[last], span_time[last + 1]
    v0 = values[inside][last] - final
    v1 = values[inside][last + 1] - final
    edge_value = tolerance if v0 > 0 else -tolerance
    share = 0.0 if v1 == v0 else (edge_value - v0) / (v1 - v0)
    return float(t0 + np.clip(share, 0, 1) * (t1 - t0) - edge)

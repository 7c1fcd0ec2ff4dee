"""The lane bench's run, which trains its codes on block runs of its own corner and judges the lane on them."""

import resource
from pathlib import Path

import numpy as np

from heath import blocks, logic, measure, model, plant, prbs, rxload, spice
from heath.lane import LANE_BIT, MAX_STEP_S, PACKAGE, Codes, make_plan, pad_edges, simulate, starting_point
from heath.stimulus import AGGRESSOR_SEEDS, WORD_UI


def trained_codes(workdir, plan):
    """Block runs in the lane's own direction, the model and its plant, and the logic trained on it, all in this run."""
    workdir = Path(workdir)
    runs = blocks.measure(workdir / "blocks", tap_load=plan.tap_load, ui_s=plan.ui_s, mode=plan.mode, package=PACKAGE,
                          own_load=plan.own_load)
    runs.to_json(workdir / "blocks.json")
    lane_model = model.Model(runs)
    plant_path = workdir / "plant.json"
    plant.lane_plant(runs).to_file(plant_path, "heath.lane_bench.trained_codes, from the block runs of the same bench run")
    training_start_s = cpu_s()
    outcome = logic.train(plant_path, workdir / "logic")
    training_s = cpu_s() - training_start_s
    if not outcome.get("done") or outcome.get("fail") or not outcome.get("case_passed"):
        raise measure.MeasureError(f"training ended in phase {outcome.get('phase')} with fail {outcome.get('fail')} "
                                   f"(phase flags {outcome.get('phase_fail')}, time-outs {outcome.get('phase_timeout')})")
    trained = model.Codes(*(np.array(outcome[name]) for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay")))
    codes = Codes.trained(runs.codes, trained)
    codes.notes = {"blocks_cpu_s": runs.cpu_s, "training_cpu_s": training_s}
    return codes, lane_model, trained


def model_figures(plan, trace, run, lane_model, trained, bit=LANE_BIT):
    """The model's eye and sampling for the lane's own sequences, against the transistors'."""
    time_s = trace["time"]
    burst = plan.burst
    ser_edges_s, ser_slots, _ = pad_edges(plan, time_s, trace["v(xtx_dq.ser)"], burst.dq(), "DQ serializer")
    first_edge_s = float(np.mean(ser_edges_s - ser_slots * plan.ui_s))
    aggressor_offset_s = plan.tx_time_s(0) - first_edge_s

    # the run stops as the postamble's last pulse arrives, so the sequences end one word after the data
    slots = burst.data_stop_ui + WORD_UI
    dq_bits = burst.dq()[:slots]
    aggressor_bits = np.array([prbs.prbs7(burst.slots, seed)[:slots] for seed in AGGRESSOR_SEEDS])

    codes = bit_codes(trained, bit)
    prediction = lane_model.predict(dq_bits, aggressor_bits, burst.dqs()[:slots], codes, bit=0,
                                    aggressor_offset_s=aggressor_offset_s)
    comparator_v = trace["v(xrx_dq.tap_ac)"] - trace["v(xrx_dq.cm)"]
    height_v = model.eye_height(time_s, comparator_v, dq_bits, first_edge_s, plan.ui_s, lane_model.peak_delay_s)
    margins = lane_model.margins(codes, bit=0)

    measured = run.figures
    width_s = measured["eye_width_ui"] * plan.ui_s
    spread_s = measured["edge_spread_ps"] * 1e-12
    return {
        "eye_height_mv": height_v * 1e3,
        "model_eye_height_mv": prediction.eye_height_v * 1e3,
        "model_eye_width_ui": prediction.eye_width_s / plan.ui_s,
        "model_edge_spread_ps": prediction.edge_spread_s * 1e12,
        "model_sampling_position_ps": prediction.sampling_position_s * 1e12,
        "height_error_pct": percent_error(prediction.eye_height_v, height_v),
        "width_error_pct": percent_error(prediction.eye_width_s, width_s),
        "spread_error_pct": percent_error(prediction.edge_spread_s, spread_s),
        "sampling_error_ps": abs(prediction.sampling_position_s * 1e12 - measured["sampling_position_ps"]),
        "margin_mv": margins.margin_v * 1e3,
        "margin_ui": margins.margin_ui,
        "aggressor_offset_ps": aggressor_offset_s * 1e12,
    }


def bit_codes(trained, bit=LANE_BIT):
    """The logic's codes with this bit's comparator and delay codes moved to bit 0, where the model reads them."""
    codes = trained.copy()
    for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay"):
        getattr(codes, name)[0] = getattr(trained, name)[bit]
    return codes


def percent_error(model_value, measured_value):
    """Model against transistors, in percent of the transistors' figure."""
    if not np.isfinite(model_value) or not np.isfinite(measured_value) or measured_value <= 0:
        raise measure.MeasureError(f"cannot compare a model figure of {model_value!r} with {measured_value!r}")
    return float(100 * abs(model_value - measured_value) / measured_value)


def cpu_s(*who):
    """CPU seconds of this process and its waited-for children, or of those named."""
    usages = [resource.getrusage(kind) for kind in (who or (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


def prepare(workdir, rate_gbps=8.0, nbits=128, given=None, mode="write"):
    """Plan, trained codes, model and starting point at the corner in force, in either direction.

    given, a (codes, model, trained) triple made elsewhere, takes the place of the training, so
    that codes trained at one condition can run at another. The starting point is still found here.
    """
    workdir = Path(workdir)
    header = spice.corner_header()
    cells = spice.cell_netlist()
    plan = make_plan(spice.corner_values(), rate_gbps, nbits, mode)
    plan.tap_load, _, _ = rxload.measure(workdir / "rxload")
    plan.own_load, _, _ = rxload.measure(workdir / "rxload_clamped", clamped=True)
    codes, lane_model, trained = given or trained_codes(workdir / "codes", plan)
    start_s = cpu_s()
    start = starting_point(workdir / "bias", plan, codes, header + cells)
    codes.notes["start_cpu_s"] = cpu_s() - start_s
    return plan, codes, header + cells, start, lane_model, trained


def run(workdir, rate_gbps=8.0, nbits=128, max_step_s=MAX_STEP_S, given=None, mode="write"):
    """Trained codes, starting point, the whole lane, then the model's figures for its sequences."""
    workdir = Path(workdir)
    plan, codes, netlist, start, lane_model, trained = prepare(workdir, rate_gbps, nbits, given, mode)
    codes_s = cpu_s()
    result = simulate(workdir, plan, codes, netlist, start, max_step_s)
    result.figures["cpu_codes_s"] = codes_s
    result.figures.update(model_figures(plan, result.trace, result, lane_model, trained))
    return result.figures, codes

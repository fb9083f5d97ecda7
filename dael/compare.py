import numpy as np

from . import eye, lane_model, pulses as pulse_module

CENTRE_STEP_PS = 0.25
CENTRE_REACH_UI = 1.0


class CompareError(Exception):
    """The model can't be set against the deck: an input is missing, empty or makes no figure."""


# MODEL SLICER INPUT
# The unseeded lane at its codes: the far and own bit streams through their pulses (lane_model.slicer_input),
# plus the neighbours through their NEXT and FEXT pulses when their bits are given, plus the systematic offset.

def model_waveform(params, codes, own_bits, far_bits, own_to_far_ps, times_ps, aggressors=None):
    value = lane_model.slicer_input(params, codes, far_bits, own_bits, own_to_far_ps, times_ps)
    value = value + params["mid_offset_v"] + float(lane_model.ofsdac_shift_v(params, codes["ofs"], codes["ofs_s"]))
    if aggressors:
        lane_pulses = pulse_module.build(params, codes)
        ui, dt = params["ui_ps"], params["dt_ps"]
        for near_bits, far_side_bits in aggressors.values():
            value += lane_model.superpose(lane_pulses.next, dt, ui, np.asarray(near_bits, float) - 0.5, times_ps, own_to_far_ps)
            value += lane_model.superpose(lane_pulses.fext, dt, ui, np.asarray(far_side_bits, float) - 0.5, times_ps)
    return value


def decided_bits(params, far_bits, instants_ps):
    """The far bit each instant decides: the one whose far pulse is largest there."""
    far = lane_model.far_pulse(params, own_sending=True)
    ui, dt = params["ui_ps"], params["dt_ps"]
    candidates = np.floor(instants_ps / ui)[:, None] - np.arange(int(len(far) * dt / ui) + 2)[None, :]
    weight = lane_model.pulse_at(far, dt, instants_ps[:, None] - candidates * ui)
    index = candidates[np.arange(len(instants_ps)), np.argmax(weight, axis=1)].astype(int)
    if np.any(index < 0) or np.any(index >= len(far_bits)):
        raise CompareError("an instant decides a far bit outside the sequence given")
    return np.asarray(far_bits)[index]


def model_instants_ps(params, codes, count_from, count):
    """The model's sampling instants for slots count_from .. count_from + count - 1 (even slots on cke)."""
    slots = np.arange(count_from, count_from + count)
    delay = float(lane_model.even_delay_ps(params, codes["ph"], codes["ckofs"], codes["ckofs_s"]))
    skew = float(lane_model.odd_skew_ps(params, codes["ckofs"], codes["ckofs_s"]))
    return slots * params["ui_ps"] + delay + (slots % 2) * skew


def timing_error_ps(params, codes, deck_instants_ps):
    """Mean of the deck's instants less the model's, each deck instant set against the model instant of its slot."""
    delay = float(lane_model.even_delay_ps(params, codes["ph"], codes["ckofs"], codes["ckofs_s"]))
    ui = params["ui_ps"]
    if isinstance(deck_instants_ps, dict):
        errors = []
        for slicer, parity in (("even", 0), ("odd", 1)):
            instants = np.asarray(deck_instants_ps.get(slicer, []), float)
            if instants.size == 0:
                continue
            base = delay + parity * (ui + float(lane_model.odd_skew_ps(params, codes["ckofs"], codes["ckofs_s"])))
            pairs = np.round((instants - base) / (2 * ui))
            errors.append(instants - base - pairs * 2 * ui)
        if not errors:
            raise CompareError("no deck instants for either slicer")
        return float(np.mean(np.concatenate(errors)))
    instants = np.asarray(deck_instants_ps, float)
    slots = np.round((instants - delay) / ui).astype(int)
    return float(np.mean(instants - np.array([model_instants_ps(params, codes, slot, 1)[0] for slot in slots])))


def eye_centre_ps(params, codes, own_bits, far_bits, own_to_far_ps, instants_ps, expected, aggressors=None):
    """The model's eye centre against the instants (ps), by the deck's own rule: the middle of the widest span of
    offsets at which every bit is decided right."""
    offsets = np.arange(-CENTRE_REACH_UI * params["ui_ps"], CENTRE_REACH_UI * params["ui_ps"] + CENTRE_STEP_PS / 2, CENTRE_STEP_PS)
    times = (instants_ps[None, :] + offsets[:, None]).ravel()
    values = model_waveform(params, codes, own_bits, far_bits, own_to_far_ps, times, aggressors).reshape(len(offsets), -1)
    good = np.all(np.where(expected == 1, 1.0, -1.0)[None, :] * values > 0, axis=1)
    best, first, last = eye.widest_run(good)
    if not best:
        return float("nan")
    return float((offsets[first] + offsets[last]) / 2)


def compare(params, codes, own_bits, far_bits, own_to_far_ps, deck_instants_ps, deck_eye_height_v, deck_eye_centre_ps,
            aggressors=None):
    """The model against the transistor deck on the same bits.

    deck_instants_ps: the deck's sampling instants (ps from the far source's bit 0 edge), flat or {'even', 'odd'}.
    aggressors: optional {side: (near bits, far bits)} of the neighbours the deck drove.
    """
    lane_model.check_params(params)
    codes = {key: int(value) for key, value in codes.items()}
    if isinstance(deck_instants_ps, dict):
        instants = np.sort(np.concatenate([np.asarray(deck_instants_ps.get(key, []), float) for key in ("even", "odd")]))
    else:
        instants = np.asarray(deck_instants_ps, float)
    if instants.ndim != 1 or instants.size < 2 or not np.all(np.isfinite(instants)):
        raise CompareError("the deck gave fewer than two sampling instants")
    if not (np.isfinite(deck_eye_height_v) and deck_eye_height_v > 0):
        raise CompareError(f"the deck's eye height {deck_eye_height_v!r} V is not open, so no relative error can be formed")

    expected = decided_bits(params, far_bits, instants)
    sampled = model_waveform(params, codes, own_bits, far_bits, own_to_far_ps, instants, aggressors)
    try:
        height = eye.eye_height(sampled, expected)
    except eye.MeasureError as error:
        raise CompareError(str(error)) from None
    centre = eye_centre_ps(params, codes, own_bits, far_bits, own_to_far_ps, instants, expected, aggressors)
    return {
        "model_eye_height_mv": 1e3 * height,
        "model_error_pct": 100 * abs(height - deck_eye_height_v) / deck_eye_height_v,
        "model_timing_error_ps": timing_error_ps(params, codes, deck_instants_ps),
        "model_eye_centre_ps": centre,
        "model_centre_error_ps": centre - deck_eye_centre_ps,
        "bits": int(instants.size),
    }

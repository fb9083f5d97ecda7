import math
from dataclasses import dataclass

import numpy as np

from . import channel, lane_model

PAD_CAPACITANCE_F = 150e-15  # pad and ESD at each end of every line, times cscale
EDGE_PS = 20.0  # every bench source's edges
FAR_SWING_V = 0.5  # far data and far neighbours: 0.10 to 0.60 V open circuit
FREQUENCY_STEP_HZ = 20e6
FREQUENCY_TOP_HZ = 100e9
SHORTEST_RECORD_PS = 2000.0  # NEXT lasts a round trip past its edge


@dataclass
class Pulses:
    """Slicer-input responses to one bit of each source (V), sampled every dt_ps from the source's edge start.

    far, far_channel, fext: launched on the far clock; residual, reflection, next: on the own clock.
    """

    ui_ps: float
    dt_ps: float
    far: np.ndarray  # characterised, own end sending
    far_channel: np.ndarray  # the channel's far pulse at the pad, times the far gain, moved by the chain delay
    residual: np.ndarray  # echo within 1 UI of its main cursor
    reflection: np.ndarray  # the rest of the echo: the round trip off the far end
    next: np.ndarray  # one near neighbour
    fext: np.ndarray  # one far neighbour
    gain: float  # slicer volts per pad volt, from the far pulse's peaks
    chain_delay_ps: float  # pad to slicer input
    echo_main_ps: float

    def times(self, pulse):
        return np.arange(len(pulse)) * self.dt_ps


# CHANNEL WITH PADS
# The coupled lines' chain matrix with a shunt pad capacitance at every port on both ends:
#   [V; I]near = P T P [V; I]far,   P = [[I, 0], [j w C I, I]]

def padded_scattering(cscale=1.0, frequency_step=FREQUENCY_STEP_HZ, frequency_top=FREQUENCY_TOP_HZ, length_mm=None):
    """Frequencies and S of the 6-port (na nv nb fa fv fb) between 50 ohm ports, pads included; the package's own
    length, or the same line cut to length_mm."""
    line = channel.build_line(channel.read_parameters())
    if length_mm is not None:
        line = channel.at_length(line, length_mm)
    frequency = np.arange(0, frequency_top + frequency_step / 2, frequency_step)
    impedance, admittance = channel.line_matrices(line, frequency, 3)
    chain = channel.chain_matrix(impedance, admittance, line.parameters.length)
    pad = np.broadcast_to(np.eye(6, dtype=complex), chain.shape).copy()
    pad[:, 3:, :3] = 2j * math.pi * frequency[:, None, None] * PAD_CAPACITANCE_F * cscale * np.eye(3)
    return frequency, channel.chain_to_scattering(pad @ chain @ pad)


def port_pulse(frequency, scattering, drive, sense, amplitude_v, ui_ps, dt_ps, record_ps):
    """Voltage at port sense for one bit (low-high-low for 1 UI, EDGE_PS edges from t = 0) behind 50 ohm at drive.

    v(t) = IFFT( S(sense, drive) Vsource(f) / 2 ), as in the channel's own transient.
    """
    step = frequency[1] - frequency[0]
    source = channel.trapezoid_spectrum(frequency, 0.0, ui_ps * 1e-12, EDGE_PS * 1e-12, amplitude_v)
    spectrum = scattering[:, channel.coupled_port(sense), channel.coupled_port(drive)] * source / 2
    samples = 2 * round(1 / (step * dt_ps * 1e-12) / 2)
    padded = np.zeros(samples // 2 + 1, dtype=complex)
    padded[:len(spectrum)] = spectrum
    waveform = np.fft.irfft(padded * step * samples, n=samples)
    return waveform[:int(round(record_ps / dt_ps))]


def peak(pulse, dt_ps):
    """Largest value and its time (ps)."""
    index = int(np.argmax(pulse))
    return float(pulse[index]), index * dt_ps


def delayed(pulse, delay_ps, dt_ps):
    """pulse(t - delay) on the same grid, zero before its start."""
    times = np.arange(len(pulse)) * dt_ps
    return lane_model.pulse_at(pulse, dt_ps, times - delay_ps)


# ECHO
# The echo pulse holds the own bit as the hyb leaves it and, a round trip later, its reflection off the far
# end. Its main cursor is where the replica acts: the peak of the difference between the two eg codes furthest
# apart, which carries no reflection.

def echo_main_ps(params, rc):
    table = params["echo_pulse"]
    dt = params["dt_ps"]
    if len(table["eg"]) > 1:
        replica = lane_model.echo_pulse(params, table["eg"][-1], rc) - lane_model.echo_pulse(params, table["eg"][0], rc)
    else:
        replica = lane_model.echo_pulse(params, table["eg"][0], rc)
    return float(np.argmax(np.abs(replica)) * dt)


def split_echo(echo, dt_ps, ui_ps, main_ps):
    """Residual echo (within 1 UI either side of the main cursor) and reflection (the rest)."""
    times = np.arange(len(echo)) * dt_ps
    near = np.abs(times - main_ps) <= ui_ps
    return np.where(near, echo, 0.0), np.where(near, 0.0, echo)


# JOINED PULSES

def build(params, codes, frequency_step=FREQUENCY_STEP_HZ, frequency_top=FREQUENCY_TOP_HZ):
    """The pulses of one lane at its codes (eg and rc; scalars)."""
    lane_model.check_params(params)
    ui, dt = params["ui_ps"], params["dt_ps"]
    far = lane_model.far_pulse(params, own_sending=True)
    echo = lane_model.echo_pulse(params, codes["eg"], codes["rc"])
    record = max(len(far), len(echo), int(round(SHORTEST_RECORD_PS / dt)))
    far, echo = np.pad(far, (0, record - len(far))), np.pad(echo, (0, record - len(echo)))

    frequency, scattering = padded_scattering(params.get("cscale", 1.0), frequency_step, frequency_top, params["package_mm"])
    record_ps = record * dt
    far_pad = port_pulse(frequency, scattering, "fv", "nv", FAR_SWING_V, ui, dt, record_ps)
    next_pad = port_pulse(frequency, scattering, "na", "nv", params["vdd"], ui, dt, record_ps)
    fext_pad = port_pulse(frequency, scattering, "fa", "nv", FAR_SWING_V, ui, dt, record_ps)

    # pad to slicer input: the far gain over the channel's own far peak, and the delay between the peaks
    far_peak, far_time = peak(far, dt)
    pad_peak, pad_time = peak(far_pad, dt)
    if far_peak <= 0 or pad_peak <= 0:
        raise lane_model.ParamsError("the far pulse has no positive peak, so the neighbours can't be referred to the slicer")
    gain = params["far_gain"]["own_sending"] / pad_peak
    chain_delay = far_time - pad_time

    main = echo_main_ps(params, codes["rc"])
    residual, reflection = split_echo(echo, dt, ui, main)
    return Pulses(ui_ps=ui, dt_ps=dt, far=far, far_channel=gain * delayed(far_pad, chain_delay, dt),
                  residual=residual, reflection=reflection,
                  next=gain * delayed(next_pad, chain_delay, dt), fext=gain * delayed(fext_pad, chain_delay, dt),
                  gain=gain, chain_delay_ps=chain_delay, echo_main_ps=main)

import math

from . import model

# The vctrl monitor sees vctrl through 200 kOhm and 0.25 pF (its netlist), a 50 ns lag.
MONITOR_LAG_S = 50e-9

# The logic's clk, 120 MHz at both rates
CLK_HZ = 120e6
WINDOW_CYCLES = 128


def _pair(parameters, key):
    if key not in parameters:
        raise ValueError(f"model parameters lack {key}")
    values = parameters[key]
    if not isinstance(values, (list, tuple)) or len(values) != 2:
        raise ValueError(f"model parameter {key} must hold two values, got {values!r}")
    try:
        pair = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"model parameter {key} is not numeric: {values!r}") from None
    if not all(math.isfinite(value) for value in pair):
        raise ValueError(f"model parameter {key} is not finite")
    return pair


class Plant:
    """The analog core as the logic sees it, around model.Loop.

    One call of advance() is one fb edge. The loop starts discharged, as at power-up.
    """

    def __init__(self, parameters, band=4, code=1):
        self.hold_vctrl = model.number(parameters, "hold_vctrl_v")
        if self.hold_vctrl <= 0:
            raise ValueError("hold_vctrl_v must be positive")
        self.parameters = parameters
        self.loop = model.Loop(self.parameters, band, code)
        self.window = _pair(parameters, "window_v")
        if not 0 < self.window[0] < self.window[1]:
            raise ValueError(f"window_v must be ascending and positive, got {self.window}")
        self.threshold = model.number(parameters, "wide_threshold_s")
        self.enable_to_fb = model.number(parameters, "enable_to_fb_s")
        if self.threshold <= 0 or self.enable_to_fb < 0:
            raise ValueError("wide_threshold_s and enable_to_fb_s must be positive")

        # Enable-to-valid times of the pump, the VCO tail and the hold clamp
        self.settling = {}
        for key in ("pump_valid_s", "tail_valid_s", "clamp_settle_s"):
            self.settling[key] = model.number(parameters, key)
            if self.settling[key] <= 0:
                raise ValueError(f"{key} must be positive")
        self.detector_offset_pct = [0.0, 0.0]
        self.power_down()

    # POWER

    def power_down(self):
        self.loop.vctrl = 0.0
        self.loop.vz = 0.0
        self.loop.phase_error = 0.0
        self.sense = 0.0
        self.wide = False

    # LOOP

    def set_reference(self, f_hz):
        self.loop.set_reference(f_hz)

    def advance(self, band, code, hold, clear, rate=0, fb_running=True):
        """One reference cycle; returns the fb period that follows."""
        if rate != self.loop.rate:
            self.loop.rate = rate
        self.loop.band = int(band)
        self.loop.code = int(code)
        state = self.loop.cycle(hold=bool(hold))

        # A tri-state PFD without fb edges keeps up asserted, which the lock detector times too.
        if clear:
            self.wide = False
        elif not fb_running or abs(state["phase_error_s"]) > self.threshold:
            self.wide = True

        vctrl = self.loop.vctrl
        self.sense = vctrl + (self.sense - vctrl) * math.exp(-state["fb_period_s"] / MONITOR_LAG_S)
        return state["fb_period_s"]

    def idle(self, hold):
        """A reference cycle with the bias up but no fb yet."""
        if hold:
            self.loop.cycle(hold=True)

    def monitor(self):
        return self.sense > self.window[1], self.sense < self.window[0]

    def count(self):
        """Rising fb edges in a window of 128 clk cycles at the present vctrl, band and rate.

        The sequencer counts both edges, twice this (512 at 7.68 GHz, 500 at 7.50 GHz).
        """
        return self.count_of(self.loop.frequency(self.loop.vctrl))

    def count_of(self, f_vco_hz):
        return WINDOW_CYCLES * f_vco_hz / (self.loop.divide * CLK_HZ)

    # DUTY

    def duty(self, channel, code):
        """Duty of the I (0) or Q (1) output in percent at a trim code.

        duty_step_pct is signed, the change of duty when the code rises by one, and
        the sequencer relies on it being negative, as the buffers' offset DACs are wired.
        """
        start = _pair(self.parameters, "duty_offset_pct")[channel]
        step = model.number(self.parameters, "duty_step_pct")
        if not 25 < start < 75:
            raise ValueError(f"duty_offset_pct is read as the duty at code 16, got {start}")
        return start + step * (int(code) - 16)

    def detector(self, channel, code, swap):
        """Comparator output; the swap exchanges the detector's inputs."""
        excess = self.duty(channel, code) - 50.0
        if swap:
            excess = -excess
        return excess + self.detector_offset_pct[channel] > 0

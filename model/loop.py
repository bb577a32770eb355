"""Phase-domain loop gain and its figures: bandwidth, peaking and phase margin."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


@dataclass
class Loop:
    ip: float      # pump current, A
    kv: float      # oscillator gain, Hz/V
    n: int         # divide ratio
    r1: float      # ohm
    c1: float      # F, n * Ca in narrow mode, Ca in acquisition
    c2: float      # F

    def impedance(self, s):
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)))

    def gain(self, s):
        """Open-loop gain L(s) = Ip Kv Z(s) / (N s), with Ip/2pi per radian and 2pi Kv rad/s per volt."""
        return self.ip * self.kv * self.impedance(s) / (self.n * s)

    def closed(self, s):
        gain = self.gain(s)
        return gain / (1 + gain)

    @property
    def zeta(self):
        return 0.5 * np.sqrt(self.ip * self.r1 * self.kv * self.r1 * self.c1 / self.n)

    @property
    def omega_n(self):
        return np.sqrt(self.ip * self.kv / (self.n * self.c1))


def _magnitude(function, hz):
    return np.abs(function(2j * np.pi * np.asarray(hz, dtype=float)))


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency."""
    level = 10 ** (-3 / 20)
    grid = np.logspace(3, 10, 2000)
    magnitude = _magnitude(loop.closed, grid)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point between 1 kHz and 10 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    return brentq(lambda hz: _magnitude(loop.closed, hz) - level, low, high)


def peaking_db(loop):
    grid = np.logspace(3, 10, 4000)
    return max(0.0, float(20 * np.log10(np.max(_magnitude(loop.closed, grid)))))


def unity_gain_hz(loop):
    return brentq(lambda hz: _magnitude(loop.gain, hz) - 1, 1e3, 1e10)


def phase_margin_deg(loop):
    hz = unity_gain_hz(loop)
    return 180 + np.degrees(np.angle(loop.gain(2j * np.pi * hz)))


# FROM MEASURED PARAMETERS

def lock_point(params, band, divide=16):
    """VCTRL where the band gives divide times the reference frequency."""
    return params.lock_vctrl(band, divide / params.period)


def loop_from_params(params, band, narrow=True, divide=16, ncode=None):
    """The loop at the lock point of a band: Ip the mean of up and down there, Kv the band's slope there."""
    vctrl = lock_point(params, band, divide)
    ip = (params.pump_up(vctrl, divide) + params.pump_down(vctrl, divide)) / 2
    kv = params.kv_at(band, vctrl)
    if not (ip > 0 and kv > 0):
        raise ValueError(f"band {band} at {vctrl:.3f} V gives Ip {ip:.3g} A and Kv {kv:.3g} Hz/V")
    code = params.calibrated_code() if ncode is None else ncode
    c1 = params.n_at(code) * params.ca if narrow else params.ca
    return Loop(ip, kv, divide, params.resistance(narrow), c1, params.c2)


def figures_from_params(params, band, divide=16, ncode=None):
    narrow = loop_from_params(params, band, True, divide, ncode)
    acquisition = loop_from_params(params, band, False, divide, ncode)
    return {"bw_narrow_mhz": bandwidth_hz(narrow) / 1e6, "peaking_db": peaking_db(narrow),
            "bw_acq_mhz": bandwidth_hz(acquisition) / 1e6, "pm_acq_deg": phase_margin_deg(acquisition),
            "zeta": narrow.zeta, "zeta_acq": acquisition.zeta,
            "ip_ua": narrow.ip * 1e6, "kv_ghz_per_v": narrow.kv / 1e9,
            "vctrl_lock_v": lock_point(params, band, divide), "c1_pf": narrow.c1 * 1e12}

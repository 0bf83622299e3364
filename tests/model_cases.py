import dataclasses

import numpy as np

from model.params import default_typ


def linear_loop(icp_a=300e-6, kvco_hz_per_v=100e6, c2_f=1e-18, c3_f=1e-18, r3_ohm=1.0, delay_s=0.0,
                ref_hz=1e18):
    """Typical values with a straight oscillator curve and, by default, a second-order filter."""
    volts = np.linspace(-1.0, 2.0, 7)
    curves = [list(3.5e9 + kvco_hz_per_v * (volts - 0.6) - 10e6 * band) for band in range(16)]
    return dataclasses.replace(
        default_typ(), source="test", ref_hz=ref_hz, osc_v=list(volts), osc_hz=curves,
        pump_v=[0.0, 1.2], pump_up_a=[icp_a * 1.0] * 2, pump_down_a=[icp_a * 1.0] * 2,
        c2_f=c2_f, c3_f=c3_f, r3_ohm=r3_ohm, pump_node_load_f=0.0, vctrl_load_f=0.0, div_delay_s=delay_s)

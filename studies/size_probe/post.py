#!/usr/bin/env python3
import sys

import numpy as np

F0 = 45e9
PERIOD = 1 / F0
VCC = 1.5
VB1 = 0.904
RLOAD = 50.0
BVCBO = 3.8
SAMPLES_PER_PERIOD = 400
COLUMNS = ["v_ns", "i_in", "v_load", "v_out", "v_mid", "v_b1_0", "v_b2_0",
           "i_feed", "i_block", "i_vb1", "v_b1_3", "v_b2_3", "i_series", "v_in"]


def load(path):
    raw = np.loadtxt(path)
    data = {"t": raw[:, 0]}
    for index, name in enumerate(COLUMNS):
        data[name] = raw[:, 2 * index + 1]
    return data


def window(data, first_period, last_period):
    # Resample onto a uniform grid so the window holds whole periods exactly.
    count = (last_period - first_period) * SAMPLES_PER_PERIOD
    t = (first_period + np.arange(count) / SAMPLES_PER_PERIOD) * PERIOD
    if t[0] < data["t"][0] - 1e-15 or t[-1] > data["t"][-1] + 1e-15:
        raise ValueError("window outside saved data")
    return t, {name: np.interp(t, data["t"], data[name]) for name in COLUMNS}


def phasor(t, x):
    return 2 * np.mean(x * np.exp(-2j * np.pi * F0 * t))


def measure(data, first_period, last_period):
    t, w = window(data, first_period, last_period)
    v_ns, i_in, v_in = (phasor(t, w[k]) for k in ("v_ns", "i_in", "v_in"))
    v_load, v_out, i_series = (phasor(t, w[k]) for k in ("v_load", "v_out", "i_series"))

    pin = 0.5 * np.real(v_ns * np.conj(i_in))
    pout = 0.5 * abs(v_load) ** 2 / RLOAD
    p_series = 0.5 * np.real(v_out * np.conj(i_series))
    feed_loss = np.mean((VCC - w["v_out"]) * w["i_feed"])

    i_collector = np.mean(w["i_feed"])
    i_supply = i_collector + np.mean(w["i_block"])
    pdc = VCC * i_supply - VB1 * np.mean(w["i_vb1"])

    vce1 = w["v_mid"]
    vce2 = w["v_out"] - w["v_mid"]
    vcb1 = w["v_mid"] - np.minimum(w["v_b1_0"], w["v_b1_3"])
    vcb2 = w["v_out"] - np.minimum(w["v_b2_0"], w["v_b2_3"])
    z_stack = v_out / i_series
    z_in = v_in / i_in

    return {
        "pin_dbm": 10 * np.log10(pin / 1e-3),
        "pout_dbm": 10 * np.log10(pout / 1e-3),
        "gain_db": 10 * np.log10(pout / pin),
        "pdc_mw": pdc * 1e3,
        "pae_pct": 100 * (pout - pin) / pdc,
        "ce_pct": 100 * pout / (VCC * i_collector),
        "idc_ma": i_collector * 1e3,
        "isup_ma": i_supply * 1e3,
        "feed_loss_mw": feed_loss * 1e3,
        "net_eff_pct": 100 * pout / p_series,
        "vce1_pk": vce1.max(),
        "vce2_pk": vce2.max(),
        "vce_ratio": vce2.max() / vce1.max(),
        "vcb1_frac": vcb1.max() / BVCBO,
        "vcb2_frac": vcb2.max() / BVCBO,
        "mid_dc": np.mean(w["v_mid"]),
        "b1_dc": np.mean(w["v_b1_0"]),
        "zstack_re": z_stack.real,
        "zstack_im": z_stack.imag,
        "zin_re": z_in.real,
        "zin_im": z_in.imag,
        "pout_mw": pout * 1e3,
    }


def main():
    path, first, last = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    result = measure(load(path), first, last)
    print(" ".join(f"{key}={value:.4f}" for key, value in result.items()))


if __name__ == "__main__":
    main()

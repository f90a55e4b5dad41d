import sys

from shale_stack.measure import large_signal, waves

# 10-period group means of Pout and MID of one kept run: python groups.py WAVE.raw
found = waves.read_raw(sys.argv[1])
periods = int(round(found["time"][-1] * large_signal.F0))
print("| periods | Pout (dBm) | MID (mV) |")
print("| --- | --- | --- |")
for start in range(0, periods - periods % 10, 10):
    pout = waves.dbm(large_signal.fundamental_power(found, "v(load)", "i(vout)", start, start + 10))
    mid = waves.harmonic(large_signal.window_of(found, "v(mid)", start, start + 10), 10, 0)
    print(f"| {start} to {start + 10} | {pout:.4f} | {mid * 1e3:.2f} |")

# A second reading of a seeded run

`large_signal` reads f0/2 in the load of a seeded run from the waveform resampled to 200 points a period, through a Hann window and an FFT. `read.py` reads the same kept file on ngspice's own time points instead. It takes the f0 and f0/2 phasors of V(load) in the two windows by a Hann-weighted trapezoid integral, with no resampling and no FFT. It also takes the settled waveform of the period before the seed off V(load), and gives the peak of what the seed leaves and how far apart its upward zero crossings lie.

```
python3 -m shale_stack.measure large_signal --drives 6,11 --keep --out RUN \
    --header HEADER --netlist CELLS --corner tt
PYTHONPATH=. python3 studies/seed_reading/read.py RUN/seed+06.0/wave1.raw 100
```

The last argument is the lead of the run in periods, which `seeds.csv` gives. It is not part of CI.

## Results

On commit 43925b5, with the tt header and cells of the `.ci/run` of that commit, the bench printed a lead of 100 periods and -44.21 and -100.98 dBc in the two windows at +6 dBm.

| window | periods | f0 (V peak) | f0/2 (V peak) | f0/2 (dBc) |
| --- | --- | --- | --- | --- |
| first | 116..126 | 1.25717 | 7.782e-03 | -44.17 |
| second | 176..186 | 1.25354 | 1.119e-05 | -100.99 |

The two readings agree within 0.04 dB. What the seed leaves peaks at 58 mV in the first window, with upward crossings 0.93 periods apart, so most of it lies near f0 as a disturbance of the fundamental, and the f0/2 part is 7.8 mV of it. In the second window it is 3.8 mV, crossing 0.50 periods apart.

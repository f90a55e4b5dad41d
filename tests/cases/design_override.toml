kit = "ihp-sg13g2"

[q1]
instances = 4
nx = 10
ballast = {w = 0.5e-6, l = 1.0e-6}
coupling = {w = 30.0e-6, l = 4.4e-6}

[q2]
instances = 4
nx = 10
ballast = {w = 0.5e-6, l = 1.0e-6}
cb = {w = 10.8e-6, l = 4.4e-6}

[c12]
w = 10.5e-6
l = 10.5e-6

[cmid]
w = 5.3e-6
l = 5.3e-6

[divider]
top = {w = 0.5e-6, l = 2.1e-6}
bottom = {w = 0.5e-6, l = 19.2e-6}

[trap]
w = 8.10e-6
l = 8.10e-6

[geometry]
ring_overlap = 0.5e-6
channel = 14e-6
margin = 2e-6

[override]
"q2.cb.w" = {value = 5.4e-6, reason = "test of the override table"}

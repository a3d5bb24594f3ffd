# Network model

The exchange network of `dampix_cell` is modelled phase by phase in `dampix.network`. Every pixel
node holds its state capacitor C_P and owns four exchange capacitors C_E, one toward each
neighbour. In phi1 each C_E sits on its home node, and in phi2 on the neighbour in its direction.
Each phase shares charge among the capacitors on a node, so each phase is one update. Every
capacitor, node parasitic (c_node) and exchange-plate parasitic (c_ex) has its own value, which
covers mismatch, extracted parasitics and a C_E that differs by direction. A mirror edge puts the
outward C_E back on its home node in phi2, as an edge terminal tied to its far terminal does in
the cell. A periodic edge wraps.

For equal capacitors each update is

    V_ij(k+1) = V_ij(k) + alpha (V_i-1,j + V_i+1,j + V_i,j-1 + V_i,j+1 - 4 V_ij)(k)

with alpha = (C_E + c_ex) / (C_P + c_node + 4 (C_E + c_ex)). The CDS gain is C / C_F with
C_F = C_P + 4 C_E, and the parasitics do not enter it.

The measurements that the benches will share (second moment, neighbour-to-centre weight ratio,
node error against an ideal run) are in `dampix.kernel`. They take their own logarithm and never
call `dampix.equations`.

## Cycles and updates

A diffusion cycle of 90 ns is phi2 followed by phi1, which is two updates. Diffusion starts with
phi2, because the write leaves every C_E on its home node, so phi1 first would change nothing.
Ten cycles are 20 updates. Wherever a sigma is quoted, we count updates.

| Cycles | Updates | Sigma, equation 11, C_P / C_E = 7.5 |
| ---: | ---: | ---: |
| 1 | 2 | 0.590 |
| 5 | 10 | 1.319 |
| 10 | 20 | 1.865 |

## Corrections to the printed equations

- Equation 8 as printed has the coefficient C_E / (1 + 4 C_E / C), which is a capacitance. The
  update must be dimensionless, so the coefficient is C_E / (C + 4 C_E), which is alpha.
- Equation 13 as printed has C in both numerators and C_P + (K + 1) C below. From the charge on
  the stage input, the reference weight is K C_F / ((K + 1) C_F + C + C_in) and the signal weight
  K C / ((K + 1) C_F + C + C_in). The printed form agrees only for C = C_P, which is the paper's
  own design. `test_equation_13_agrees_with_a_solve` holds the code against a direct solve.
- Equation 14 as printed lists C_E,i-1,j twice and C_E,i,j-1 not at all in the second
  denominator. Both fractions must share one denominator to conserve charge.

## Two readings of sigma

Equation 10 reads one update as a sampled Gaussian whose neighbour-to-centre weight is
C_E / C_P. Equation 11 reads the variance, 2 alpha per axis and update. They disagree at every
ratio, so each prediction is held only against its own kind of measurement (the one-update weight
ratio for equation 10 and the second moment of an inner impulse for equation 11).

| C_P / C_E | alpha | Equation 10 | Equation 11, one update | Difference |
| ---: | ---: | ---: | ---: | ---: |
| 2 | 0.1667 | 0.849 | 0.577 | +47 % |
| 3 | 0.1429 | 0.675 | 0.535 | +26 % |
| 4 | 0.1250 | 0.601 | 0.500 | +20 % |
| 5 | 0.1111 | 0.557 | 0.471 | +18 % |
| 6 | 0.1000 | 0.528 | 0.447 | +18 % |
| 7.5 | 0.0870 | 0.498 | 0.417 | +19 % |
| 10 | 0.0714 | 0.466 | 0.378 | +23 % |
| 12.5 | 0.0606 | 0.445 | 0.348 | +28 % |
| 15 | 0.0526 | 0.430 | 0.324 | +32 % |
| 20 | 0.0417 | 0.409 | 0.289 | +42 % |

## Kernel after ten cycles

An impulse in the middle of 41x41 pixels was run for 20 updates at C_P / C_E = 7.5. Its second
moment is 3.4783 pixels squared per axis (sigma 1.865), which is 2 n alpha exactly. The kernel
stays within 2.8 % of its peak of a sampled Gaussian with the sigma of equation 11. Composing 20
updates of the equation-10 sigma gives 2.228 and misses the kernel by 31.9 % of its peak.

| Sampled Gaussian | Sigma | Largest difference, % of the peak |
| --- | ---: | ---: |
| Equation 11 | 1.865 | 2.8 |
| Equation 10, composed | 2.228 | 31.9 |

![Centre row of the kernel after ten cycles](network_model.png)

## Node error of the diffusion row

The node error is taken on 4x4 pixels with mirror edges and a 1.0 V step between the two halves,
as the largest error over the ten cycle ends against the ideal network with C_P / C_E = 7.5. The
model reproduces the figures of the design review. A vertical C_E error is seen only when the step
lies between rows, so the diffusion bench must run both orientations.

| Drawn C_E (N, E, S, W) | Step between | Model | Design review |
| --- | --- | ---: | ---: |
| 1.3, 1.3, 1.3, 1.3 | columns | 3.707 % | 3.7 % |
| 1.08, 1.08, 1.08, 1.08 | columns | 1.123 % | 1.1 % |
| 1.05, 1.05, 1.05, 1.05 | columns | 0.716 % | 0.7 % |
| 1.12, 1, 1.12, 1 | columns | 0.469 % | 0.47 % |
| 1.12, 1, 1.12, 1 | rows | 2.105 % | 2.1 % |

C_E drawn 8 % large is an alpha error of 5.1 %. An alpha 5 % high on its own reads 1.107 %, so
a 5 % alpha error must not be confused with the 0.7 % of C_E drawn 5 % large.

## Runs

The tables and the plot were made by `.venv/bin/python doc/network_model.py`, which prints the
tables and writes `network_model.png` (needs the doc extra, `pip install -e ".[doc]"`). The
figures of the last table are also held by `tests/test_network.py` from
`tests/cases/network_review.toml`.

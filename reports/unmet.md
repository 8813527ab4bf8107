# Figures not yet met

| figure | target | measured | command | reason |
|---|---|---|---|---|
| `pocv-chain-sigma-error-rise` (reports/monte-carlo.md) | <= 20 % | 25.6 % (OpenSTA POCV sigma 6.24 ps, transistor-level chain Monte Carlo 8.38 ps, 95 % interval 7.10 .. 9.57 ps) | `make monte-carlo` | the ocv_sigma tables scale each arc's nominal table by one sigma/mu measured at the cell's reference point (middle of the kit grid); in the chain each stage sees its neighbour's pin capacitance and slew, far from that point, and OpenSTA adds the stages' sigmas as independent. Which of the two makes the shortfall is not yet measured (the falling edge is within 20 %: 13.2 %) |

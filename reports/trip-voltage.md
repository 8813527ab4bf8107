# Trip voltage V_M beside β-ratio modulation for UDVS, Eq. 4, Eq. 9 and Eq. 10 (issue 6)

Regenerate with `make trip` (runs `joulescale trip --out results/trip --cache cache --report reports/trip-voltage.md`, then `python3 scripts/plot.py results/trip` for the plot results/trip/vm_vs_vdd.png).
Every number comes from this project's ngspice runs (tt models); the device parameters are those of `reports/device-parameters.md` (same decks, same run cache).

## Method

- One deck per stage (`decks/vtc.sp`): for every VDD (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8 V) and temperature (-40, 0, 25, 85, 125 C) a DC sweep of the input 0 .. VDD in VDD/1000 steps, all other supply pins at VDD (KAPWR, VPWR, VPB) or 0 (VGND, VNB), no load, `option gmin=1e-15`. V_M is `meas dc ... when v(out)=v(in)`; the peak gain is max |dVout/dVin|.
- A point is a working inverter only if the peak gain is at least 1 and the output is within 10 % of VDD of each rail at the two ends of the sweep. Elsewhere no V_M is printed: the status says why.
- Stages: an input pin that gates the channel-connected stage driving an output pin along a negative-unate arc (arcs from the function deck), with the arc's side inputs held. Cells with no such stage: lpflow_inputiso0p_1, lpflow_inputiso1n_1, lpflow_clkbufkapwr_8, lpflow_inputisolatch_1 (their pins see only buffered or multi-stage paths; the output inverters of inputiso0p/1n, the latch and clkbufkapwr_8 are driven from internal nodes).

| stage | plain inverter | W_p / W_n (um) |
|---|---|---|
| lpflow_isobufsrc_4 SLEEP->X (A=1) | no (stacked or shared stage; measured only) |  |
| lpflow_clkinvkapwr_2 A->Y | yes | 3 / 0.84 |
| nand2_1 A->Y (B=1) | no (stacked or shared stage; measured only) |  |
| nand2_1 B->Y (A=1) | no (stacked or shared stage; measured only) |  |

## Models

- **Eq. 4** (subthreshold): V_M = (V_dd + S log(alpha beta)/(1+eta))/2 with alpha = I_off,p/I_off,n per unit width (channel current at V_gs = 0, |V_ds| = VDD), beta = W_p/W_n from the netlist, S and eta the means of the NMOS and PMOS values extracted at |V_ds| = VDD (eta: 50 mV to VDD). **Eq. 3** is the same balance without the S_n = S_p, eta_n = eta_p simplification.
- **Eq. 9** (superthreshold): V_T,n and V_T,p from each device's Eq. 8 fit at |V_ds| = 1.8 V; one n for both (Eq. 9 assumes n_p = n_n) refitted with those V_T kept, kappa = kappa_p/kappa_n. **Eq. 10** is Eq. 9 at kappa beta = 1 with the same V_T.
- Error = model - measured, in mV. Region: subthreshold when VDD < min(V_T,n, V_T,p), superthreshold when VDD > V_T,n + V_T,p (V_T by max-gm extrapolation), near-threshold between. Every model is printed at every VDD; the region says where it is meant to hold.

## Headline: V_M against the models at 25 C

| stage | VDD (V) | measured (mV) | Eq. 4 (err) | Eq. 3 (err) | Eq. 9 (err) | Eq. 10 (err) |
|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 A->Y | 1.8 | 838.1 | 875.0 (36.9) | 917.1 (79.0) | 858.1 (20.0) | 860.8 (22.7) |
| lpflow_clkinvkapwr_2 A->Y | 0.4 | 186.0 | 179.7 (-6.3) | 186.9 (0.9) | 174.5 (-11.5) | 160.8 (-25.2) |
| lpflow_clkinvkapwr_2 A->Y | 0.2 | 88.5 | 81.4 (-7.1) | 85.2 (-3.3) | 76.8 (-11.7) | 60.8 (-27.7) |

The models balance channel currents only. The drain terminals also leak to the wells: the kit netlists give no ad/as/pd/ps, so BSIM4 uses a fixed 1e-14 A junction saturation current per device at every temperature (see reports/device-parameters.md, I_off,drain). Per plain inverter and temperature, the channel I_off of the PMOS and NMOS at |V_ds| = 0.3 V against that drain-terminal current:

| stage | T (C) | PMOS channel I_off (A) | PMOS drain I_off (A) | NMOS channel I_off (A) | NMOS drain I_off (A) |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 A->Y | -40 | 3.13e-20 | 1.03e-14 | 4.91e-18 | 1.03e-14 |
| lpflow_clkinvkapwr_2 A->Y | 0 | 2.93e-17 | 1.03e-14 | 4.56e-16 | 1.08e-14 |
| lpflow_clkinvkapwr_2 A->Y | 25 | 8.3e-16 | 1.11e-14 | 4.2e-15 | 1.45e-14 |
| lpflow_clkinvkapwr_2 A->Y | 85 | 3.79e-13 | 3.89e-13 | 2.48e-13 | 2.58e-13 |
| lpflow_clkinvkapwr_2 A->Y | 125 | 7.99e-12 | 8e-12 | 1.91e-12 | 1.92e-12 |

Where the channel currents fall orders of magnitude below the drain-terminal current (the cold rows), the measured low-VDD V_M is set by that junction current and not by Eq. 1's subthreshold current, so Eq. 3/4 miss it by far. Those cold, low-VDD points are also the least certain numerically: with node currents near 1e-14 A, tightening ngspice's reltol/vntol (the decks keep the defaults) moved V_M there by a few mV during development, against well under 0.1 mV at 25 C.

### lpflow_clkinvkapwr_2 A->Y at -40 C

| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err | S (mV/dec) | eta (mV/V) | alpha | kappa | n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | **not an inverter: gain_below_1** | 0.02 | -5.8 | - | -3.8 | - | -4.1 | - | -33.5 | - | 62.1 | 84.3 | 0.00315 | 0.256 | 1.260 |
| 0.15 | subthreshold | **not an inverter: gain_below_1** | 0.13 | 18.5 | - | 21.4 | - | 20.1 | - | -8.5 | - | 62.1 | 84.6 | 0.00298 | 0.256 | 1.260 |
| 0.2 | subthreshold | **not an inverter: no_full_swing** | 2.63 | 42.8 | - | 46.5 | - | 44.2 | - | 16.5 | - | 62.2 | 81.9 | 0.00286 | 0.256 | 1.260 |
| 0.3 | subthreshold | 197.8 | 8.40 | 91.6 | -106.3 | 96.9 | -100.9 | 92.4 | -105.4 | 66.5 | -131.4 | 62.2 | 75.9 | 0.00268 | 0.256 | 1.260 |
| 0.4 | subthreshold | 200.3 | 10.82 | 140.6 | -59.7 | 147.7 | -52.6 | 140.7 | -59.6 | 116.5 | -83.8 | 62.3 | 70.9 | 0.00255 | 0.256 | 1.260 |
| 0.5 | subthreshold | 211.1 | 13.94 | 189.8 | -21.3 | 198.7 | -12.5 | 188.9 | -22.2 | 166.5 | -44.7 | 62.4 | 66.8 | 0.00245 | 0.256 | 1.260 |
| 0.6 | subthreshold | 250.1 | 16.69 | 239.1 | -11.0 | 249.8 | -0.2 | 237.1 | -12.9 | 216.5 | -33.6 | 62.5 | 63.4 | 0.00237 | 0.256 | 1.260 |
| 0.7 | subthreshold | 299.1 | 18.25 | 288.5 | -10.6 | 301.2 | 2.2 | 285.4 | -13.7 | 266.5 | -32.6 | 62.6 | 60.5 | 0.0023 | 0.256 | 1.260 |
| 0.8 | near-threshold | 349.5 | 19.52 | 337.9 | -11.6 | 352.8 | 3.3 | 333.6 | -15.9 | 316.5 | -33.0 | 62.7 | 58.0 | 0.00224 | 0.256 | 1.260 |
| 0.9 | near-threshold | 399.8 | 20.60 | 387.4 | -12.4 | 404.5 | 4.7 | 381.9 | -17.9 | 366.5 | -33.3 | 62.8 | 55.8 | 0.00219 | 0.256 | 1.260 |
| 1 | near-threshold | 449.1 | 21.34 | 436.9 | -12.2 | 456.4 | 7.3 | 430.1 | -19.0 | 416.5 | -32.6 | 62.8 | 53.8 | 0.00215 | 0.256 | 1.260 |
| 1.1 | near-threshold | 496.2 | 21.52 | 486.5 | -9.7 | 508.4 | 12.2 | 478.4 | -17.9 | 466.5 | -29.8 | 62.9 | 52.1 | 0.00211 | 0.256 | 1.260 |
| 1.2 | near-threshold | 540.0 | 21.33 | 536.1 | -3.9 | 560.6 | 20.6 | 526.6 | -13.4 | 516.5 | -23.5 | 63.0 | 50.5 | 0.00207 | 0.256 | 1.260 |
| 1.3 | near-threshold | 580.7 | 21.19 | 585.7 | 5.1 | 612.9 | 32.2 | 574.8 | -5.8 | 566.5 | -14.2 | 63.1 | 49.1 | 0.00204 | 0.256 | 1.260 |
| 1.4 | near-threshold | 620.4 | 21.16 | 635.4 | 15.0 | 665.3 | 45.0 | 623.1 | 2.7 | 616.5 | -3.9 | 63.2 | 47.9 | 0.00201 | 0.256 | 1.260 |
| 1.5 | near-threshold | 661.2 | 21.03 | 685.0 | 23.8 | 717.9 | 56.7 | 671.3 | 10.1 | 666.5 | 5.2 | 63.3 | 46.7 | 0.00198 | 0.256 | 1.260 |
| 1.6 | near-threshold | 704.7 | 20.89 | 734.7 | 30.0 | 770.6 | 65.9 | 719.6 | 14.9 | 716.5 | 11.8 | 63.4 | 45.6 | 0.00196 | 0.256 | 1.260 |
| 1.7 | near-threshold | 751.1 | 20.93 | 784.4 | 33.3 | 823.5 | 72.4 | 767.8 | 16.7 | 766.5 | 15.4 | 63.5 | 44.6 | 0.00193 | 0.256 | 1.260 |
| 1.8 | superthreshold | 799.5 | 20.86 | 834.1 | 34.6 | 876.4 | 77.0 | 816.0 | 16.6 | 816.5 | 17.0 | 63.5 | 43.7 | 0.00191 | 0.256 | 1.260 |

### lpflow_clkinvkapwr_2 A->Y at 0 C

| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err | S (mV/dec) | eta (mV/V) | alpha | kappa | n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | **not an inverter: gain_below_1** | 0.69 | 17.7 | - | 19.8 | - | 12.2 | - | -7.1 | - | 72.7 | 73.3 | 0.0312 | 0.262 | 1.316 |
| 0.15 | subthreshold | **not an inverter: no_full_swing** | 1.73 | 42.2 | - | 45.1 | - | 36.6 | - | 17.9 | - | 72.8 | 79.4 | 0.0297 | 0.262 | 1.316 |
| 0.2 | subthreshold | 99.9 | 3.61 | 66.6 | -33.3 | 70.3 | -29.6 | 61.0 | -38.9 | 42.9 | -57.0 | 72.8 | 79.5 | 0.0286 | 0.262 | 1.316 |
| 0.3 | subthreshold | 127.2 | 10.25 | 115.6 | -11.7 | 121.0 | -6.2 | 109.7 | -17.5 | 92.9 | -34.3 | 72.9 | 75.9 | 0.027 | 0.262 | 1.316 |
| 0.4 | subthreshold | 172.2 | 13.27 | 164.7 | -7.5 | 171.9 | -0.3 | 158.5 | -13.7 | 142.9 | -29.3 | 73.0 | 71.9 | 0.0258 | 0.262 | 1.316 |
| 0.5 | subthreshold | 221.8 | 14.80 | 214.0 | -7.8 | 223.0 | 1.2 | 207.2 | -14.5 | 192.9 | -28.9 | 73.1 | 68.3 | 0.0248 | 0.262 | 1.316 |
| 0.6 | subthreshold | 272.2 | 16.05 | 263.4 | -8.8 | 274.3 | 2.0 | 256.0 | -16.2 | 242.9 | -29.3 | 73.2 | 65.1 | 0.0241 | 0.262 | 1.316 |
| 0.7 | subthreshold | 322.8 | 17.19 | 312.9 | -9.9 | 325.7 | 3.0 | 304.7 | -18.0 | 292.9 | -29.9 | 73.3 | 62.3 | 0.0235 | 0.262 | 1.316 |
| 0.8 | near-threshold | 373.0 | 18.17 | 362.4 | -10.6 | 377.4 | 4.4 | 353.5 | -19.5 | 342.9 | -30.1 | 73.4 | 59.9 | 0.023 | 0.262 | 1.316 |
| 0.9 | near-threshold | 422.4 | 18.90 | 412.0 | -10.4 | 429.1 | 6.8 | 402.2 | -20.1 | 392.9 | -29.5 | 73.5 | 57.8 | 0.0225 | 0.262 | 1.316 |
| 1 | near-threshold | 470.1 | 19.23 | 461.6 | -8.5 | 481.1 | 11.0 | 451.0 | -19.1 | 442.9 | -27.2 | 73.6 | 55.9 | 0.0222 | 0.262 | 1.316 |
| 1.1 | near-threshold | 515.3 | 19.19 | 511.2 | -4.1 | 533.2 | 17.9 | 499.7 | -15.6 | 492.9 | -22.4 | 73.7 | 54.1 | 0.0218 | 0.262 | 1.316 |
| 1.2 | near-threshold | 557.7 | 19.06 | 560.9 | 3.2 | 585.4 | 27.6 | 548.5 | -9.3 | 542.9 | -14.9 | 73.8 | 52.6 | 0.0215 | 0.262 | 1.316 |
| 1.3 | near-threshold | 598.6 | 19.06 | 610.6 | 12.0 | 637.7 | 39.1 | 597.2 | -1.4 | 592.9 | -5.7 | 73.9 | 51.1 | 0.0212 | 0.262 | 1.316 |
| 1.4 | near-threshold | 639.8 | 19.20 | 660.3 | 20.5 | 690.2 | 50.5 | 646.0 | 6.2 | 642.9 | 3.1 | 74.0 | 49.8 | 0.021 | 0.262 | 1.316 |
| 1.5 | near-threshold | 682.7 | 19.45 | 710.0 | 27.4 | 742.9 | 60.2 | 694.7 | 12.1 | 692.9 | 10.2 | 74.1 | 48.6 | 0.0207 | 0.262 | 1.316 |
| 1.6 | near-threshold | 727.9 | 19.70 | 759.8 | 31.9 | 795.7 | 67.7 | 743.5 | 15.6 | 742.9 | 15.0 | 74.2 | 47.5 | 0.0205 | 0.262 | 1.316 |
| 1.7 | superthreshold | 775.1 | 19.64 | 809.6 | 34.4 | 848.6 | 73.4 | 792.2 | 17.1 | 792.9 | 17.8 | 74.3 | 46.5 | 0.0203 | 0.262 | 1.316 |
| 1.8 | superthreshold | 823.3 | 19.17 | 859.3 | 36.0 | 901.6 | 78.3 | 841.0 | 17.7 | 842.9 | 19.6 | 74.4 | 45.6 | 0.0202 | 0.262 | 1.316 |

### lpflow_clkinvkapwr_2 A->Y at 25 C

| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err | S (mV/dec) | eta (mV/V) | alpha | kappa | n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | **not an inverter: no_full_swing** | 1.20 | 32.6 | - | 34.7 | - | 28.0 | - | 10.8 | - | 79.4 | 65.2 | 0.0955 | 0.263 | 1.345 |
| 0.15 | subthreshold | 67.5 | 3.80 | 57.0 | -10.5 | 60.0 | -7.5 | 52.4 | -15.1 | 35.8 | -31.7 | 79.4 | 74.8 | 0.0911 | 0.263 | 1.345 |
| 0.2 | subthreshold | 88.5 | 7.39 | 81.4 | -7.1 | 85.2 | -3.3 | 76.8 | -11.7 | 60.8 | -27.7 | 79.5 | 77.0 | 0.0878 | 0.263 | 1.345 |
| 0.3 | subthreshold | 136.1 | 11.37 | 130.5 | -5.6 | 135.9 | -0.1 | 125.7 | -10.4 | 110.8 | -25.3 | 79.6 | 75.2 | 0.083 | 0.263 | 1.345 |
| 0.4 | subthreshold | 186.0 | 13.10 | 179.7 | -6.3 | 186.9 | 0.9 | 174.5 | -11.5 | 160.8 | -25.2 | 79.7 | 71.9 | 0.0795 | 0.263 | 1.345 |
| 0.5 | subthreshold | 236.5 | 14.40 | 229.0 | -7.4 | 238.1 | 1.6 | 223.3 | -13.1 | 210.8 | -25.7 | 79.8 | 68.7 | 0.0768 | 0.263 | 1.345 |
| 0.6 | subthreshold | 287.0 | 15.54 | 278.5 | -8.5 | 289.4 | 2.4 | 272.2 | -14.8 | 260.8 | -26.2 | 79.9 | 65.7 | 0.0747 | 0.263 | 1.345 |
| 0.7 | subthreshold | 337.3 | 16.55 | 328.0 | -9.3 | 340.9 | 3.6 | 321.0 | -16.4 | 310.8 | -26.5 | 80.0 | 63.1 | 0.0729 | 0.263 | 1.345 |
| 0.8 | near-threshold | 387.1 | 17.37 | 377.6 | -9.5 | 392.6 | 5.5 | 369.8 | -17.3 | 360.8 | -26.3 | 80.2 | 60.8 | 0.0714 | 0.263 | 1.345 |
| 0.9 | near-threshold | 435.8 | 17.89 | 427.2 | -8.6 | 444.4 | 8.6 | 418.6 | -17.1 | 410.8 | -25.0 | 80.3 | 58.7 | 0.0702 | 0.263 | 1.345 |
| 1 | near-threshold | 482.5 | 18.07 | 476.9 | -5.6 | 496.4 | 13.9 | 467.5 | -15.0 | 460.8 | -21.7 | 80.4 | 56.8 | 0.0691 | 0.263 | 1.345 |
| 1.1 | near-threshold | 526.8 | 18.02 | 526.6 | -0.2 | 548.5 | 21.7 | 516.3 | -10.5 | 510.8 | -16.0 | 80.5 | 55.1 | 0.0681 | 0.263 | 1.345 |
| 1.2 | near-threshold | 569.0 | 17.99 | 576.3 | 7.3 | 600.7 | 31.7 | 565.1 | -3.9 | 560.8 | -8.2 | 80.6 | 53.6 | 0.0672 | 0.263 | 1.345 |
| 1.3 | near-threshold | 610.5 | 18.15 | 626.0 | 15.5 | 653.1 | 42.6 | 614.0 | 3.5 | 610.8 | 0.3 | 80.7 | 52.2 | 0.0665 | 0.263 | 1.345 |
| 1.4 | near-threshold | 652.8 | 18.49 | 675.8 | 23.0 | 705.7 | 52.9 | 662.8 | 10.0 | 660.8 | 8.0 | 80.8 | 50.9 | 0.0658 | 0.263 | 1.345 |
| 1.5 | near-threshold | 696.9 | 18.89 | 725.6 | 28.7 | 758.3 | 61.5 | 711.6 | 14.8 | 710.8 | 13.9 | 80.9 | 49.7 | 0.0651 | 0.263 | 1.345 |
| 1.6 | near-threshold | 742.9 | 19.05 | 775.4 | 32.5 | 811.1 | 68.3 | 760.5 | 17.6 | 760.8 | 17.9 | 81.1 | 48.5 | 0.0646 | 0.263 | 1.345 |
| 1.7 | superthreshold | 790.1 | 18.82 | 825.2 | 35.0 | 864.1 | 73.9 | 809.3 | 19.1 | 810.8 | 20.7 | 81.2 | 47.5 | 0.0641 | 0.263 | 1.345 |
| 1.8 | superthreshold | 838.1 | 18.26 | 875.0 | 36.9 | 917.1 | 79.0 | 858.1 | 20.0 | 860.8 | 22.7 | 81.3 | 46.5 | 0.0636 | 0.263 | 1.345 |

### lpflow_clkinvkapwr_2 A->Y at 85 C

| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err | S (mV/dec) | eta (mV/V) | alpha | kappa | n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | **not an inverter: no_full_swing** | 2.72 | 68.9 | - | 71.1 | - | 69.1 | - | 54.5 | - | 95.5 | 44.6 | 0.727 | 0.263 | 1.386 |
| 0.15 | subthreshold | 93.6 | 5.78 | 92.8 | -0.8 | 95.9 | 2.3 | 93.5 | -0.1 | 79.5 | -14.2 | 95.5 | 61.4 | 0.697 | 0.263 | 1.386 |
| 0.2 | subthreshold | 119.6 | 8.28 | 117.1 | -2.5 | 120.9 | 1.3 | 118.0 | -1.6 | 104.5 | -15.1 | 95.6 | 68.6 | 0.675 | 0.263 | 1.386 |
| 0.3 | subthreshold | 170.3 | 10.87 | 166.1 | -4.2 | 171.6 | 1.2 | 166.8 | -3.5 | 154.5 | -15.9 | 95.7 | 71.7 | 0.642 | 0.263 | 1.386 |
| 0.4 | subthreshold | 220.9 | 12.34 | 215.4 | -5.5 | 222.6 | 1.7 | 215.7 | -5.2 | 204.5 | -16.4 | 95.9 | 70.6 | 0.618 | 0.263 | 1.386 |
| 0.5 | subthreshold | 271.3 | 13.46 | 264.9 | -6.4 | 273.8 | 2.5 | 264.6 | -6.7 | 254.5 | -16.8 | 96.0 | 68.5 | 0.6 | 0.263 | 1.386 |
| 0.6 | subthreshold | 321.3 | 14.37 | 314.4 | -6.9 | 325.1 | 3.8 | 313.4 | -7.9 | 304.5 | -16.9 | 96.2 | 66.2 | 0.585 | 0.263 | 1.386 |
| 0.7 | near-threshold | 370.8 | 15.08 | 364.1 | -6.7 | 376.7 | 5.9 | 362.3 | -8.5 | 354.5 | -16.3 | 96.3 | 64.1 | 0.573 | 0.263 | 1.386 |
| 0.8 | near-threshold | 419.2 | 15.55 | 413.8 | -5.4 | 428.4 | 9.2 | 411.2 | -8.0 | 404.5 | -14.7 | 96.4 | 62.1 | 0.563 | 0.263 | 1.386 |
| 0.9 | near-threshold | 466.0 | 15.80 | 463.5 | -2.5 | 480.3 | 14.2 | 460.1 | -6.0 | 454.5 | -11.6 | 96.6 | 60.2 | 0.554 | 0.263 | 1.386 |
| 1 | near-threshold | 511.1 | 15.92 | 513.3 | 2.1 | 532.3 | 21.1 | 508.9 | -2.2 | 504.5 | -6.7 | 96.7 | 58.5 | 0.547 | 0.263 | 1.386 |
| 1.1 | near-threshold | 554.8 | 16.11 | 563.1 | 8.3 | 584.4 | 29.6 | 557.8 | 3.0 | 554.5 | -0.4 | 96.8 | 56.9 | 0.54 | 0.263 | 1.386 |
| 1.2 | near-threshold | 598.0 | 16.50 | 612.9 | 14.9 | 636.7 | 38.7 | 606.7 | 8.7 | 604.5 | 6.5 | 97.0 | 55.4 | 0.535 | 0.263 | 1.386 |
| 1.3 | near-threshold | 641.7 | 17.04 | 662.8 | 21.1 | 689.1 | 47.4 | 655.5 | 13.9 | 654.5 | 12.8 | 97.1 | 54.0 | 0.53 | 0.263 | 1.386 |
| 1.4 | near-threshold | 686.4 | 17.51 | 712.6 | 26.2 | 741.6 | 55.2 | 704.4 | 18.0 | 704.5 | 18.1 | 97.2 | 52.8 | 0.526 | 0.263 | 1.386 |
| 1.5 | superthreshold | 732.1 | 17.72 | 762.5 | 30.4 | 794.3 | 62.1 | 753.3 | 21.1 | 754.5 | 22.3 | 97.4 | 51.6 | 0.522 | 0.263 | 1.386 |
| 1.6 | superthreshold | 778.7 | 17.60 | 812.4 | 33.8 | 847.1 | 68.4 | 802.1 | 23.5 | 804.5 | 25.8 | 97.5 | 50.5 | 0.519 | 0.263 | 1.386 |
| 1.7 | superthreshold | 825.9 | 17.20 | 862.4 | 36.5 | 900.0 | 74.1 | 851.0 | 25.2 | 854.5 | 28.6 | 97.7 | 49.5 | 0.516 | 0.263 | 1.386 |
| 1.8 | superthreshold | 873.8 | 16.60 | 912.3 | 38.5 | 953.0 | 79.2 | 899.9 | 26.1 | 904.5 | 30.7 | 97.8 | 48.5 | 0.514 | 0.263 | 1.386 |

### lpflow_clkinvkapwr_2 A->Y at 125 C

| VDD (V) | region | measured V_M (mV) | gain | Eq. 4 | err | Eq. 3 | err | Eq. 9 | err | Eq. 10 | err | S (mV/dec) | eta (mV/V) | alpha | kappa | n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | subthreshold | **not an inverter: no_full_swing** | 2.30 | 93.7 | - | 95.9 | - | 103.1 | - | 86.2 | - | 106.5 | 31.9 | 1.97 | 0.258 | 1.406 |
| 0.15 | subthreshold | 112.4 | 5.07 | 117.1 | 4.7 | 120.0 | 7.7 | 127.3 | 15.0 | 111.2 | -1.2 | 106.5 | 51.5 | 1.9 | 0.258 | 1.406 |
| 0.2 | subthreshold | 141.0 | 7.65 | 141.0 | 0.1 | 144.7 | 3.8 | 151.6 | 10.7 | 136.2 | -4.8 | 106.6 | 61.9 | 1.84 | 0.258 | 1.406 |
| 0.3 | subthreshold | 192.9 | 10.39 | 189.8 | -3.1 | 195.0 | 2.1 | 200.2 | 7.3 | 186.2 | -6.8 | 106.8 | 68.6 | 1.76 | 0.258 | 1.406 |
| 0.4 | subthreshold | 243.5 | 11.82 | 239.1 | -4.4 | 245.8 | 2.3 | 248.8 | 5.3 | 236.2 | -7.3 | 106.9 | 69.1 | 1.69 | 0.258 | 1.406 |
| 0.5 | subthreshold | 293.6 | 12.83 | 288.6 | -5.0 | 296.9 | 3.3 | 297.4 | 3.7 | 286.2 | -7.4 | 107.1 | 67.9 | 1.65 | 0.258 | 1.406 |
| 0.6 | subthreshold | 343.2 | 13.60 | 338.2 | -5.0 | 348.2 | 5.0 | 345.9 | 2.7 | 336.2 | -7.0 | 107.2 | 66.2 | 1.61 | 0.258 | 1.406 |
| 0.7 | near-threshold | 391.9 | 14.15 | 387.9 | -4.0 | 399.6 | 7.8 | 394.5 | 2.6 | 386.2 | -5.7 | 107.4 | 64.4 | 1.58 | 0.258 | 1.406 |
| 0.8 | near-threshold | 439.4 | 14.51 | 437.7 | -1.7 | 451.2 | 11.9 | 443.1 | 3.7 | 436.2 | -3.2 | 107.6 | 62.6 | 1.55 | 0.258 | 1.406 |
| 0.9 | near-threshold | 485.5 | 14.77 | 487.5 | 2.0 | 503.0 | 17.5 | 491.7 | 6.2 | 486.2 | 0.7 | 107.7 | 60.9 | 1.53 | 0.258 | 1.406 |
| 1 | near-threshold | 530.4 | 15.07 | 537.3 | 6.9 | 554.9 | 24.4 | 540.2 | 9.8 | 536.2 | 5.8 | 107.9 | 59.3 | 1.51 | 0.258 | 1.406 |
| 1.1 | near-threshold | 574.8 | 15.52 | 587.2 | 12.4 | 606.9 | 32.1 | 588.8 | 14.0 | 586.2 | 11.4 | 108.0 | 57.8 | 1.5 | 0.258 | 1.406 |
| 1.2 | near-threshold | 619.2 | 16.09 | 637.1 | 17.9 | 659.0 | 39.9 | 637.4 | 18.2 | 636.2 | 17.0 | 108.2 | 56.4 | 1.48 | 0.258 | 1.406 |
| 1.3 | near-threshold | 664.1 | 16.62 | 687.0 | 22.9 | 711.3 | 47.2 | 686.0 | 21.8 | 686.2 | 22.1 | 108.3 | 55.1 | 1.47 | 0.258 | 1.406 |
| 1.4 | superthreshold | 709.6 | 16.97 | 737.0 | 27.3 | 763.7 | 54.1 | 734.5 | 24.9 | 736.2 | 26.6 | 108.5 | 53.9 | 1.46 | 0.258 | 1.406 |
| 1.5 | superthreshold | 755.7 | 17.03 | 786.9 | 31.3 | 816.2 | 60.6 | 783.1 | 27.4 | 786.2 | 30.5 | 108.7 | 52.7 | 1.45 | 0.258 | 1.406 |
| 1.6 | superthreshold | 802.2 | 16.80 | 836.9 | 34.7 | 868.9 | 66.7 | 831.7 | 29.5 | 836.2 | 34.0 | 108.8 | 51.7 | 1.45 | 0.258 | 1.406 |
| 1.7 | superthreshold | 849.5 | 16.30 | 886.9 | 37.4 | 921.7 | 72.2 | 880.3 | 30.8 | 886.2 | 36.7 | 109.0 | 50.6 | 1.44 | 0.258 | 1.406 |
| 1.8 | superthreshold | 897.7 | 15.65 | 936.9 | 39.2 | 974.5 | 76.9 | 928.8 | 31.2 | 936.2 | 38.5 | 109.1 | 49.7 | 1.43 | 0.258 | 1.406 |

## Every inverting stage: measured V_M (mV) per VDD and temperature

A point that is not a working inverter shows its status instead of a V_M; gain and output levels are in results/trip/vtc.csv.

### lpflow_isobufsrc_4 SLEEP->X (A=1)

| VDD (V) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 0.1 | **gain_below_1** (gain 0.02) | **gain_below_1** (gain 0.13) | **gain_below_1** (gain 0.17) | **no_full_swing** (gain 1.53) | **no_full_swing** (gain 1.49) |
| 0.15 | **gain_below_1** (gain 0.08) | **gain_below_1** (gain 0.18) | **no_full_swing** (gain 1.77) | 60.2 | 82.6 |
| 0.2 | **gain_below_1** (gain 0.16) | **gain_below_1** (gain 0.50) | 53.5 | 88.3 | 111.6 |
| 0.3 | **gain_below_1** (gain 0.21) | 95.7 | 105.1 | 141.3 | 164.9 |
| 0.4 | 163.3 | 142.2 | 156.4 | 192.9 | 216.3 |
| 0.5 | 184.8 | 192.4 | 207.7 | 243.9 | 266.8 |
| 0.6 | 221.3 | 243.6 | 258.9 | 294.3 | 316.4 |
| 0.7 | 270.6 | 294.8 | 309.8 | 343.7 | 364.8 |
| 0.8 | 321.8 | 345.5 | 359.7 | 391.6 | 411.6 |
| 0.9 | 372.6 | 394.9 | 408.0 | 437.5 | 456.7 |
| 1 | 421.8 | 441.9 | 453.7 | 481.4 | 500.5 |
| 1.1 | 467.9 | 485.8 | 496.7 | 523.9 | 543.7 |
| 1.2 | 510.1 | 526.8 | 537.6 | 566.0 | 586.6 |
| 1.3 | 549.5 | 566.5 | 578.0 | 608.3 | 629.4 |
| 1.4 | 588.3 | 606.7 | 619.3 | 651.0 | 671.6 |
| 1.5 | 628.2 | 648.5 | 661.8 | 693.3 | 712.7 |
| 1.6 | 670.4 | 691.9 | 705.1 | 734.6 | 752.6 |
| 1.7 | 715.0 | 735.7 | 747.8 | 774.7 | 791.4 |
| 1.8 | 760.3 | 778.6 | 789.2 | 813.7 | 829.4 |

### lpflow_clkinvkapwr_2 A->Y

| VDD (V) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 0.1 | **gain_below_1** (gain 0.02) | **gain_below_1** (gain 0.69) | **no_full_swing** (gain 1.20) | **no_full_swing** (gain 2.72) | **no_full_swing** (gain 2.30) |
| 0.15 | **gain_below_1** (gain 0.13) | **no_full_swing** (gain 1.73) | 67.5 | 93.6 | 112.4 |
| 0.2 | **no_full_swing** (gain 2.63) | 99.9 | 88.5 | 119.6 | 141.0 |
| 0.3 | 197.8 | 127.2 | 136.1 | 170.3 | 192.9 |
| 0.4 | 200.3 | 172.2 | 186.0 | 220.9 | 243.5 |
| 0.5 | 211.1 | 221.8 | 236.5 | 271.3 | 293.6 |
| 0.6 | 250.1 | 272.2 | 287.0 | 321.3 | 343.2 |
| 0.7 | 299.1 | 322.8 | 337.3 | 370.8 | 391.9 |
| 0.8 | 349.5 | 373.0 | 387.1 | 419.2 | 439.4 |
| 0.9 | 399.8 | 422.4 | 435.8 | 466.0 | 485.5 |
| 1 | 449.1 | 470.1 | 482.5 | 511.1 | 530.4 |
| 1.1 | 496.2 | 515.3 | 526.8 | 554.8 | 574.8 |
| 1.2 | 540.0 | 557.7 | 569.0 | 598.0 | 619.2 |
| 1.3 | 580.7 | 598.6 | 610.5 | 641.7 | 664.1 |
| 1.4 | 620.4 | 639.8 | 652.8 | 686.4 | 709.6 |
| 1.5 | 661.2 | 682.7 | 696.9 | 732.1 | 755.7 |
| 1.6 | 704.7 | 727.9 | 742.9 | 778.7 | 802.2 |
| 1.7 | 751.1 | 775.1 | 790.1 | 825.9 | 849.5 |
| 1.8 | 799.5 | 823.3 | 838.1 | 873.8 | 897.7 |

### nand2_1 A->Y (B=1)

| VDD (V) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 0.1 | **gain_below_1** (gain 0.04) | **gain_below_1** (gain 0.71) | **no_full_swing** (gain 1.28) | **no_full_swing** (gain 1.99) | **no_full_swing** (gain 1.13) |
| 0.15 | **gain_below_1** (gain 0.27) | **no_full_swing** (gain 2.07) | 46.8 | 74.1 | **no_full_swing** (gain 3.63) |
| 0.2 | **no_full_swing** (gain 4.22) | 80.6 | 64.2 | 96.8 | 123.7 |
| 0.3 | 178.0 | 102.7 | 110.3 | 145.4 | 170.0 |
| 0.4 | 178.6 | 147.0 | 160.6 | 195.7 | 219.0 |
| 0.5 | 188.2 | 197.0 | 211.7 | 246.4 | 268.8 |
| 0.6 | 226.5 | 248.2 | 262.9 | 296.8 | 318.3 |
| 0.7 | 276.0 | 299.4 | 313.8 | 346.4 | 366.9 |
| 0.8 | 327.1 | 350.1 | 363.9 | 394.7 | 414.1 |
| 0.9 | 377.9 | 399.7 | 412.5 | 441.1 | 459.7 |
| 1 | 427.3 | 447.1 | 458.7 | 485.7 | 504.2 |
| 1.1 | 473.8 | 491.5 | 502.2 | 528.8 | 548.1 |
| 1.2 | 516.6 | 533.2 | 543.8 | 571.5 | 592.0 |
| 1.3 | 556.6 | 573.6 | 584.8 | 614.6 | 636.2 |
| 1.4 | 596.0 | 614.3 | 626.6 | 658.4 | 680.3 |
| 1.5 | 636.5 | 656.6 | 669.8 | 702.5 | 724.4 |
| 1.6 | 679.2 | 700.6 | 714.2 | 746.7 | 768.4 |
| 1.7 | 724.3 | 745.7 | 758.9 | 790.8 | 812.4 |
| 1.8 | 770.6 | 790.8 | 803.6 | 834.9 | 856.6 |

### nand2_1 B->Y (A=1)

| VDD (V) | -40 C | 0 C | 25 C | 85 C | 125 C |
|---|---|---|---|---|---|
| 0.1 | **gain_below_1** (gain 0.00) | **gain_below_1** (gain 0.19) | **gain_below_1** (gain 0.95) | **no_full_swing** (gain 1.95) | **no_full_swing** (gain 1.12) |
| 0.15 | **gain_below_1** (gain 0.01) | **gain_below_1** (gain 0.50) | **no_full_swing** (gain 3.68) | 74.0 | **no_full_swing** (gain 3.63) |
| 0.2 | **gain_below_1** (gain 0.91) | **no_full_swing** (gain 4.00) | 58.3 | 97.1 | 124.2 |
| 0.3 | **gain_below_1** (gain 0.41) | 88.5 | 109.0 | 146.8 | 172.3 |
| 0.4 | 73.6 | 144.2 | 160.7 | 197.7 | 222.3 |
| 0.5 | 158.5 | 196.7 | 212.2 | 248.8 | 272.6 |
| 0.6 | 221.9 | 248.4 | 263.7 | 299.4 | 322.4 |
| 0.7 | 275.4 | 299.9 | 314.7 | 349.2 | 371.1 |
| 0.8 | 327.1 | 350.7 | 365.0 | 397.6 | 418.3 |
| 0.9 | 378.0 | 400.3 | 413.6 | 444.0 | 463.8 |
| 1 | 427.4 | 447.7 | 459.8 | 488.3 | 507.9 |
| 1.1 | 474.0 | 492.1 | 503.3 | 531.1 | 551.2 |
| 1.2 | 516.7 | 533.7 | 544.6 | 573.4 | 594.3 |
| 1.3 | 556.8 | 573.9 | 585.4 | 615.8 | 637.2 |
| 1.4 | 596.1 | 614.5 | 626.9 | 658.6 | 679.6 |
| 1.5 | 636.5 | 656.5 | 669.7 | 701.2 | 721.2 |
| 1.6 | 679.1 | 700.1 | 713.2 | 743.1 | 761.9 |
| 1.7 | 723.8 | 744.2 | 756.4 | 784.2 | 801.9 |
| 1.8 | 769.3 | 787.6 | 798.6 | 824.5 | 841.6 |

## The worked examples of β-ratio modulation for UDVS

- Eq. 11 with S = 85 mV/decade and I_off,p/I_off,n = 8.97: chi = 40.49 mV (the paper: 40.5 mV). Unit test `TripModel.Eq11PaperExample`.
- The subthreshold example (S = 82 mV/decade, alpha = 4.3, beta_sub = 4, eta = 127 mV/V as the paper assumes for Fig. 3) does not give the paper's 26 mV: Eq. 5 as printed (log(alpha/beta)) gives 1.14 mV, and |V_M - V_dd/2| from Eq. 4/6 (log(alpha beta)) gives 44.95 mV. Reported only; nothing tests for 26 mV.

## Flags and failures

40 (stage, VDD, temperature) points are not working inverters (listed in the tables above with their status). 0 model rows had an input that could not be extracted.

<!-- section junction: begin -->
## What the extracted junction areas change (issue 17)

Regenerate with `make junction` (runs `joulescale junction --out results/junction --cache cache --trip-report reports/trip-voltage.md --device-report reports/device-parameters.md`). lpflow_clkinvkapwr_2 A->Y from the kit netlist (no ad/as/pd/ps: BSIM4's fixed junction saturation current) and from its Magic-extracted, LVS-checked netlist (`joulescale extract`: the layout's ad/as/pd/ps and parasitic capacitances), the same DC transfer deck (`decks/vtc.sp`, tt) otherwise; a V_M only where both are working inverters.

| T (C) | VDD (V) | V_M kit netlist (mV) | V_M extracted (mV) | extracted - kit (mV) | gain kit / extracted |
|---|---|---|---|---|---|
| -40 | 0.2 | not an inverter: no_full_swing | not an inverter: no_full_swing | - | 2.63 / 175.01 |
| 25 | 0.2 | 88.5 | 85.4 | -3.1 | 7.39 / 8.90 |
| -40 | 0.3 | 197.8 | 90.2 | -107.6 | 8.40 / 3.68 |
| 25 | 0.3 | 136.1 | 135.5 | -0.6 | 11.37 / 11.51 |
| -40 | 0.4 | 200.3 | 143.2 | -57.1 | 10.82 / 6.28 |
| 25 | 0.4 | 186.0 | 185.9 | -0.1 | 13.10 / 13.10 |
| -40 | 0.5 | 211.1 | 196.5 | -14.6 | 13.94 / 12.63 |
| 25 | 0.5 | 236.5 | 236.4 | +0.0 | 14.40 / 14.40 |
| -40 | 0.6 | 250.1 | 247.9 | -2.2 | 16.69 / 16.38 |
| 25 | 0.6 | 287.0 | 287.0 | +0.0 | 15.54 / 15.54 |
| -40 | 0.8 | 349.5 | 349.4 | +0.0 | 19.52 / 19.51 |
| 25 | 0.8 | 387.1 | 387.1 | +0.0 | 17.37 / 17.37 |
| -40 | 1 | 449.1 | 449.1 | +0.0 | 21.34 / 21.33 |
| 25 | 1 | 482.5 | 482.5 | +0.0 | 18.07 / 18.07 |
| -40 | 1.8 | 799.5 | 799.5 | +0.0 | 20.86 / 20.86 |
| 25 | 1.8 | 838.1 | 838.1 | +0.0 | 18.26 / 18.26 |

Largest |extracted - kit| V_M: 107.6 mV at -40 C and VDD <= 0.6 V, 3.1 mV at 25 C (all VDD).

<!-- section junction: end -->

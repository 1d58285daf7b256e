# Layout: bottom-plate coupling to the summing nodes

The extracted array (`signoff extract signoff/adc.toml array`) showed 3.25 fF from b1p to sump against 0.27 fF from b2p to sump, which read as a C2/C1 error of about 0.6%. Most of the 3.25 fF is not routing. A single array_unit extracted alone has 0.87 fF of fringe from its TopMetal1 top plate to the Metal5 margin of its own bottom plate, so four units give about 3.2 fF between each capacitor's own plates. C2 and C3 carry the same fringe to t2p and t3p (3.14 and 3.09 fF before the change), and it joins the summing node whenever their top plates do. The figure that sets the ratio is therefore the coupling from each bottom plate to everything on the summing node in a given phase, taken differentially:

    dC(k) = [C(bkp, S+) + C(bkm, S-) - C(bkm, S+) - C(bkp, S-)] / 2

Here S+ is sump plus the top plate of the capacitor on the DAC (t2p or t3p) and S- the same on the M side. With the 500 fF of each capacitor this gives the ratio errors below.

| Capacitor on the DAC | dC(1) before | dC(k) before | Error before | dC(1) after | dC(k) after | Error after |
|---|---|---|---|---|---|---|
| C2 | 2.92 fF | 3.14 fF | +0.045% | 2.90 fF | 3.18 fF | +0.055% |
| C3 | 2.74 fF | 2.83 fF | +0.017% | 2.72 fF | 2.83 fF | +0.021% |

Both are well inside the 0.1% that the stage needs. What is left comes from the neighbours of each unit. The TopMetal1 plates stand 1.52 um from the Metal5 margins of the units beside them, and the four C1 units in the two centre columns have six neighbours of the other side, where C2 and C3 have two. That costs C1 about 0.3 fF against C2, and it cannot be removed without a TopMetal1 shield between the units, which needs a pitch of about 14 um.

The summing nodes themselves were not routed alike. Channel A, under the array, held its tracks in the order t3p t3m t2p t2m sump summ vcmi vss, so summ lay beside vcmi and sump beside t2m. The order is now t3p t3m t2m sump vss summ t2p vcmi. Each summing track has the vss track on one side and the other side's t2 track on the other, and the vss track in between separates them. The Metal4 shield under the stage's summing wires is still tied to vss in channel B only, because the vss track of channel A now lies above the shield.

Couplings to sump and summ in the extracted array, in fF:

| Net | sump before | summ before | sump after | summ after |
|---|---|---|---|---|
| b1p | 3.248 | 0.563 | 3.219 | 0.572 |
| b1m | 0.554 | 3.277 | 0.555 | 3.276 |
| b2p | 0.269 | 0.013 | 0.269 | 0.013 |
| b2m | 0.013 | 0.270 | 0.013 | 0.270 |
| b3p, b3m | 0 | 0 | 0 | 0 |
| t2p | 4.403 | 1.623 | 4.095 | 3.275 |
| t2m | 3.314 | 4.518 | 3.316 | 4.252 |
| t3p | 1.772 | 0.129 | 1.859 | 0.129 |
| t3m | 0.090 | 1.647 | 0.091 | 1.639 |
| vcmi | 1.739 | 3.202 | 1.441 | 1.444 |
| pse | 0.058 | 0.058 | 0.058 | 0.058 |
| pd2e | 0.061 | 0.061 | 0.061 | 0.061 |
| pd3e | 0.058 | 0.058 | 0.058 | 0.058 |
| pl2e | 0.002 | 0.002 | 0.002 | 0.002 |
| summ to sump | 12.21 | | 11.23 | |

No DAC line (dacp, dacm), digit control (dp, dp_b, dn, dn_b, dz, dz_b), switch control (ps, pa, pd2, pd3, pl2, pl3 and their complements, pl3e) or input, output or reference has any coupling to either summing node in the array. In the assembled stage each of them stays under 0.09 fF, and its couplings to sump and summ differ by less than 0.05 fF.

DRC gave no error and the extraction matched after the change.

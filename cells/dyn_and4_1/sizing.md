# Device sizes of dyn_and4_1

The cell is sized for the evaluate edge (CLK or the last input rising, X rising) into a load of about four gate inputs. The kit's typ Liberty gives sg13g2_inv_1 an input capacitance of 2.87 fF, so the sizing bench loads X with 11.5 fF. Every device has the minimum length of 0.13 um except the keeper.

| Device | Net | W / L (um) | Reason |
| --- | --- | --- | --- |
| MPOUT | X pull-up | 1.12 / 0.13 | Drives the evaluate edge, the same width as the PMOS of sg13g2_inv_1 |
| MNOUT | X pull-down | 0.42 / 0.13 | Drives only the precharge edge, so it is kept small to lower the load on the dynamic node and to raise the inverter's switching threshold |
| MNA to MND | stack | 0.72 / 0.13 | Five devices in series with the foot, so each is wider than the 0.64 um of the kit's AND4 stack, and the width fills the NMOS row under the input pins |
| MNFOOT | foot | 0.72 / 0.13 | The same width as the stack, so the foot adds one equal step to the series resistance |
| MPPRE | precharge | 0.50 / 0.13 | Recharges the dynamic node within the precharge phase, and keeps the CLK load small |
| MPKEEP | keeper | 0.30 / 0.25 | Long channel to weaken it, so that it costs little evaluate delay while it holds the node against leakage |

## Keeper length

The keeper length was chosen with `benches/keeper_sizing.sp`, an ngspice 45 transient of the schematic at tt (1.20 V, 25 C) with a 50 ps CLK ramp, all inputs high and 11.5 fF on X. The table gives the CLK to X delays it printed, 50% to 50%.

| Keeper length (um) | CLK rising to X rising (ps) | CLK falling to X falling (ps) |
| --- | --- | --- |
| 0.13 | 351 | 168 |
| 0.25 | 232 | 169 |
| 0.40 | 217 | 170 |
| 0.60 | 213 | 172 |

A keeper of minimum length fights the stack and adds about 65% to the evaluate delay. At 0.25 um it adds about 9% over the longest keeper in the sweep, and the cell still fits in nine sites. A longer keeper would widen the cell by a site while gaining less than 7%. Its strength against leakage at ss and against charge sharing is judged by the keeper and charge-sharing decks once they exist.

You run the bench from a folder that holds the kit's ngspice `.spiceinit`, with `PDK=ihp-sg13g2` set.

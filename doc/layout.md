# Layout of the divider cells

The two divider cells that run fastest are drawn in Magic: cml_div23, which takes the oscillator through div_buffer at up to 5.5 GHz, and tspc_div23, the 2/3 cell used four times after it. Each is one short Tcl script in layout/ that places the kit's devices with the kit's Magic generators and draws that cell's wires. `make layout` writes build/gds/CELL.gds, which is never committed. Each cell has its own configuration of kind analog with DRC in the kit's KLayout deck and Magic's full rules, LVS by Magic and netgen, capacitance extraction and the count bench on the extracted netlist at the three corners. signoff/tspc_div23.toml runs in CI. layout/cml_div23.toml waits outside signoff/, because the drawn cml_div23 has the resized swallow pair and first converter stage that its count row needs, and with those sizes the whole-loop decks find no operating point at ff_m40c_1v89 (doc/failures/ff-operating-point-after-divider-resize.md). The loop benches therefore still simulate both cells from their schematics.

## cml_div23

The cell is 112.15 um by 41.94 um and holds the schematic's 61 devices. One row of lvt NMOS carries the four CML latches, from left to right the M slave, M master, T master and T slave, so the T slave ends next to the converter.

- Each latch is mirrored about its centre: clock pair outside, data pair inside, regeneration pair in the middle. The two outputs cross the row in the gaps beside the regeneration pair, and the two 1.1 kohm loads stand over those gaps, mirrored the same way.
- The swallow pair (MFA, MSA) sits right of the T master, and the mod_in device right of the M master.
- Each 400 uA tail is one 16-finger device centred under its latch. The tails share one gate line with the mirror diode at the left end.
- The converter and the mod_out flop continue the row as NMOS and PMOS pairs, each PMOS in its own n-well with a tap beside it. The 72 fF MIM sits over the first converter stage, and the 28 kohm bias resistor is drawn as two 12.5 um halves beside it (netgen merges them into the schematic's one resistor).

Sources and drains drop on metal2 to metal3 tracks below the row, and gates rise to tracks above it. Over the latches every clock and latch output track has a free track on each side. At 0.8 um pitch the T master and T slave outputs coupled through about 2 fF each and the extracted cell lost the divide-by-3 cycle. In the converter the drains of a pair are joined on metal2 at the row, and the next gates are reached on low tracks. vss is the only substrate tie, with p-tap rows under the device row and under the tails. The n-wells get a routed vdd that meets the top rail at the right edge.

| Net | Wiring (fF) | Net | Wiring (fF) |
|---|---|---|---|
| tp | 21.5 | tn | 14.7 |
| xp | 17.0 | xn | 13.0 |
| in_p | 11.7 | in_n | 11.7 |
| ki | 8.4 | ka | 6.9 |
| kb | 3.8 | out | 4.3 |

tp carries more than tn because it also reaches the MIM's bottom plate. The pairs are mirrored but not common-centroid. Each pair sits symmetric about its latch axis with the same neighbours, and its nets use mirrored columns and tracks of equal pitch. There are no dummies.

Common-centroid pairs were drawn too (commit d0364f6): each data and regeneration pair as two groups of four half-width fingers, MD2 MD1 MD1 MD2 and MR2 MR1 MR1 MR2, with one shared via per facing stripe. That layout passes DRC, LVS and the count bench at the three corners, but it adds 0.7 to 2.9 fF to each latch output, and the converter then falls short. In the count bench at ss_125c_1v71, ratio 2 at 5.5 GHz, out falls only to 0.785 V against the 0.855 V threshold (0.658 V with the mirrored latches), and the model bench's whole divider, driven at 1.05 times the band search's highest frequency with the tank's own swing, gave no fb edge at ss (doc/failures/cml_div23-common-centroid-converter.md). The mirrored latches stay until the converter's first stage is made stronger.

The count bench (benches/count_cml_div23.sp) drives the cell from div_buffer (schematic) with a tank stand-in at 2.3 and 5.5 GHz, loads out with a tspc_div23 (schematic) and holds mod_in high. The first 8 ns of each run are left out of the tables, so that the coupling capacitor has settled.

Two sizes differ between the drawn cell and cells/cml_div23.sch (doc/failures/cml_div23-count-at-ff-and-drawn-converter.md): the swallow pair from 14 to 20 um in two fingers, because the schematic counted 2 when set to 3 at ff_m40c_1v89 and 2.3 GHz, and the first converter stage from 6/3 to 9/4.5 um, because at ss the drawn wiring on ka, kb and out stopped out toggling at 5.5 GHz.

## tspc_div23

The cell is one row, 14.20 um by 9.36 um. The PMOS devices sit in one n-well under the vdd rail and the NMOS devices above the vss rail, with vertical gates on a 0.44 um pitch. Devices of equal width that share a node share one diffusion strip:

- each flop's first stage is one strip of four PMOS (3 um) over a strip of three NMOS (1 um)
- the second and third stages are one strip of four NMOS under two PMOS (1.5 um)
- the t and mod_out inverters share their supply column

A PMOS and an NMOS gate on the same net share one poly column. From left to right the row holds the p inverter, the T flop, the t and mod_out inverters, the out inverter and the M flop. The T and M flops are drawn alike, so clk sees the same load in both and the dynamic nodes x1 and x2 get similar wiring (1.85 and 1.79 fF).

Signals run on seven local-interconnect tracks 0.34 um apart in the channel between the rows. Metal1 straps drop from the drain columns to the tracks and carry the ports. The cell uses no metal2. A p-tap row under vss is the cell's only substrate tie, and an n-tap row runs under vdd.

| Port | Layer | Place (x, y in um from the lower-left corner) |
|---|---|---|
| clk | metal1 | 6.20, 2.85 |
| mod_in | metal1 | 10.16, 3.19 |
| mod_out | metal1 strap across the channel | 7.52, 3.87 |
| p | metal1 | 0.92, 3.53 |
| out | metal1 strap across the channel | 8.84, 3.87 |
| ext | metal1 | 10.16, 3.87 |
| vdd | metal1 rail | y 8.70 to 9.18, full width |
| vss | metal1 rail | y 0.06 to 0.54, full width |

The count bench (benches/count_tspc_div23.sp) drives clk from a pulse through two kit inverters sized as cml_div23's output, holds mod_in high, and loads out with the next tspc_div23, also extracted. Each run is 64 input cycles.

## Results

Runs: `make netlists layout`, then `signoff run signoff/cml_div23.toml` at commit 1513816 (where the schematic had the drawn sizes; the file is now layout/cml_div23.toml) (27 s of wall time on 8 cores) and `signoff run signoff/tspc_div23.toml` at commit 88abee4 (22 s). `--only drc` and `--only lvs,pex` run the checks alone while drawing.

| Check | cml_div23 | tspc_div23 |
|---|---|---|
| DRC, kit KLayout deck and Magic full rules | no error | no error |
| LVS, Magic and netgen | 61 devices and 9 ports match | 34 devices and 8 ports match |
| Area (area_um2) | 4702.8 um2 | 132.84 um2 |
| Wiring capacitance (wiring_fF, capacitance only) | 294.5 fF | 30.97 fF |
| count errors, tt / ss / ff | 0 / 0 / 0 | 0 / 0 / 0 |
| Layout fault | none planted | tb_pullup_open (MA11's drain strap left out), caught by lvs |

Every count table held its expected number of periods within 0.01 cycle of the ratio. For cml_div23 that is 24 periods at ratio 2 and 16 at ratio 3 at 2.3 GHz, and 30 or 31 and 20 at 5.5 GHz. For tspc_div23 it is 26 and 17 at both 0.7 and 2.75 GHz.

The margins are thin at ss_125c_1v71. In cml_div23, set to 2 at 5.5 GHz, out falls only to 0.658 V against the 0.855 V threshold. 5.5 GHz is 11% above the highest carrier that the band search reaches at ss (4.95 GHz), and a larger first converter stage is the repair if more is needed. In tspc_div23, set to 3, the extracted cell counts at 3.0 GHz and drops a cycle at 3.1 GHz, while the schematic counts up to 3.5 GHz. With wire and contact resistance extracted as well (`parasitics = "rc"`, not what signoff judges), it counts at 2.70 GHz and fails at 2.75 GHz. Those were runs of the count deck by hand at other frequencies on the layout of commit 0598d77, outside CI. The critical loop is clk to y1 to tb to t to x2 within one input cycle, and the delay is spread over its wiring. Widening MA11 from 1.5 to 3 um, or MA15 from 1 to 2 um, gave no error at 2.9 GHz with resistance extracted, so that is the repair if the resistance is to be signed off too.

The plots are made with `$PYTHON_EXE scripts/plot_layout.py build/gds/CELL.gds doc/CELL_layout.png`.

![cml_div23](cml_div23_layout.png)

![tspc_div23](tspc_div23_layout.png)

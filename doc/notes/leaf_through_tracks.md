# Tracks through the drawn leaves

The met2 tracks of the column (vss, wbl, rbl, dsa and vdd) run through every drawn leaf by abutment. Each leaf is extracted on its own, and the whole-core decks instantiate those extractions, so a track that crosses a leaf without a label there comes out as a net of its own inside that leaf. It is then joined to nothing in the core, although the column drives the same track as a supply or a bitline.

## Cause

Three leaves had such a net in their extraction.

| Leaf | Extracted net | Track | Coupling in the leaf |
|---|---|---|---|
| `edram_cell` | `net_4_0_m2` | vdd | vss 0.32 fF, sn 0.23 fF, rbl 0.15 fF, wwl 0.08 fF, rwl 0.06 fF |
| `sense_amp` | `net_1_4_0_m2` | wbl | fp 0.88 fF, vss 0.63 fF, qen 0.53 fF, vdd 0.28 fF, fn 0.28 fF, and 0.17 fF or less to 19 other nets |
| `rbl_precharge` | `untied_substrate` | none (the substrate) | vdd 0.88 fF, pre_b 0.42 fF, rbl 0.19 fF |

The sign-off tool gives each floating net 1e15 ohm to ground and ties an untied substrate to ground through 1 mOhm. In the 16 x 16 core that made 256 floating islands beside the storage nodes and the read bitlines, and left the preamp outputs of all 16 sense amplifiers coupled unequally to a floating piece of WBL. The write driver had no such net, since each of its four tracks is labelled.

## Fix

Every track that crosses a leaf carries a label in that leaf and is a port of its schematic. The precharge has no nmos, so it gets a p tap under a short vss track, which meets the column's vss track (now drawn across the whole strap above the last cell). Its substrate is then tied to vss through a real tap rather than by the tool.

| Leaf | Ports |
|---|---|
| `edram_cell` | wwl rwl wbl rbl vdd vss |
| `rbl_precharge` | pre_b rbl vdd vss |
| `sense_amp` | sae qen inp inn dsa q wbl vdd vss |
| `write_driver` | d dsa sel wen wbl vdd vss (unchanged) |

The column netlist, the block benches and `benches/sa_offset.sp` follow these port lists. The sense amplifier's benches hold WBL at 0 V, since the idle write driver holds it at a fixed level in the macro. After the change every net of the four extracted leaves (`signoff extract signoff/leaves.toml`) is either a port or a device terminal, with the same coupling as before, now to vdd, wbl and vss.

## Effect

The whole core was run with `signoff sim signoff/edram.toml read_access --corner tt --out build/ra_after_tt` and the same at ss_cold, before and after the change.

| Corner | access_ns | rbl_margin_mv | stored1_v |
|---|---|---|---|
| tt, before | 3.252 | 225.99 | 0.99462 |
| tt, after | 3.249 | 226.90 | 0.99572 |
| ss_cold, before | 4.944 | 240.80 | 0.76850 |
| ss_cold, after | 4.943 | 241.26 | 0.76914 |

`signoff run signoff/leaves.toml --out build/signoff/leaves -j 2` and `signoff run signoff/column.toml --out build/signoff/column -j 2` pass. The worst cell read current moved from 26.53 to 26.56 uA and the precharge restore and WBL settling kept their figures (0.764 ns and 0.794 ns). With 30 samples at tt (`signoff sim signoff/edram.toml sa_offset --corner tt -j 2`), the mean offset of the sense amplifier rose from 29.7 to 31.6 mV and its sigma from 7.93 to 7.96 mV, because fp now sees its 0.88 fF to WBL against a held node.

# Datasheets

One page per cell, generated (`make datasheets`) from the cell files and the committed Liberty.

| cell | set function | state | transistors | sites | area um² |
|---|---|---|---|---|---|
| [sky130_eh_sc_hd__th12_1](sky130_eh_sc_hd__th12_1.md) | A+B | none | 6 | 5 | 6.26 |
| [sky130_eh_sc_hd__th12_2](sky130_eh_sc_hd__th12_2.md) | A+B | none | 8 | 7 | 8.76 |
| [sky130_eh_sc_hd__th13_1](sky130_eh_sc_hd__th13_1.md) | A+B+C | none | 8 | 6 | 7.51 |
| [sky130_eh_sc_hd__th22_1](sky130_eh_sc_hd__th22_1.md) | AB | hold | 12 | 8 | 10.01 |
| [sky130_eh_sc_hd__th22_2](sky130_eh_sc_hd__th22_2.md) | AB | hold | 14 | 10 | 12.51 |
| [sky130_eh_sc_hd__th22ndr_1](sky130_eh_sc_hd__th22ndr_1.md) | AB | hold | 12 | 19 | 23.77 |
| [sky130_eh_sc_hd__th23_1](sky130_eh_sc_hd__th23_1.md) | AB+AC+BC | hold | 14 | 15 | 18.77 |
| [sky130_eh_sc_hd__th23w2_1](sky130_eh_sc_hd__th23w2_1.md) | A+BC | hold | 10 | 13 | 16.27 |
| [sky130_eh_sc_hd__th24comp_1](sky130_eh_sc_hd__th24comp_1.md) | AC+AD+BC+BD | hold | 12 | 16 | 20.02 |
| [sky130_eh_sc_hd__th33_1](sky130_eh_sc_hd__th33_1.md) | ABC | hold | 10 | 13 | 16.27 |
| [sky130_eh_sc_hd__th33w2_1](sky130_eh_sc_hd__th33w2_1.md) | AB+AC | hold | 10 | 13 | 16.27 |
| [sky130_eh_sc_hd__th34w2_1](sky130_eh_sc_hd__th34w2_1.md) | AB+AC+AD+BCD | hold | 18 | 19 | 23.77 |
| [sky130_eh_sc_hd__th44_1](sky130_eh_sc_hd__th44_1.md) | ABCD | hold | 12 | 16 | 20.02 |
| [sky130_eh_sc_hd__th44ndr_1](sky130_eh_sc_hd__th44ndr_1.md) | ABCD | hold | 16 | 20 | 25.02 |
| [sky130_eh_sc_hd__th54w22_1](sky130_eh_sc_hd__th54w22_1.md) | ABC+ABD | hold | 12 | 16 | 20.02 |
| [sky130_eh_sc_hd__thand0_1](sky130_eh_sc_hd__thand0_1.md) | AB+AD+BC | hold | 16 | 18 | 22.52 |

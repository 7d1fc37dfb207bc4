# Kit median

Made by `python3 scripts/kit_median_report.py`. Each written cell's own ngspice tables against the kit's, over every entry that signoff's reference check compares (models/reference.CORNER.csv of `signoff run signoff/etch_sigma.toml --only reference` on the full scope: `etch-sigma run --scope scopes/full.toml` on commit c46f5d9, then the liberty stage again with signoff/pending as on commit 9a78aff, which writes every cell into the library). The error of an entry is (own - kit) / kit. The reference check judges the median of its absolute value over the whole library of a corner, at most 10%; the cells' own medians are given beside it, delays (cell_rise, cell_fall) and transitions apart. The signed median shows whether ngspice is slower (positive) or faster than the kit's tables.

## tt

| Cell | Entries | Delays, median | Transitions, median | All, median | All, signed median |
|---|---|---|---|---|---|
| lpflow_clkinvkapwr_4 | 288 | 3.69% | 5.06% | 4.59% | -4.30% |
| lpflow_inputiso0p_1 | 648 | 6.06% | 5.58% | 5.72% | +3.46% |
| lpflow_inputiso1n_1 | 648 | 11.01% | 14.69% | 12.06% | +12.06% |
| lpflow_isobufsrc_1 | 648 | 8.67% | 6.59% | 8.21% | +8.12% |
| lpflow_isobufsrc_8 | 576 | 10.97% | 21.34% | 15.23% | -14.81% |
| **library** | 2808 | 8.19% | 11.07% | 9.17% | +3.12% |

The library's median is 9.17%, within the 10% limit.
The library of the CI scope (lpflow_isobufsrc_1, lpflow_inputiso1n_1, lpflow_clkinvkapwr_4) has a median of 8.04% over 1584 entries, within the limit.

Cells whose own median is above the limit (each stays in the library while the library's median meets it):

- lpflow_inputiso1n_1 at tt: 12.06%
- lpflow_isobufsrc_8 at tt: 15.23%

# Model files under other fit kernels

Written by `python tools/fit_kernels.py --cache build/cache --out reports/fit_kernels.md` on ngspice-45 : Circuit level simulation program. Every library cell (sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__dfxtp_1) was built at ss_n40C_1v60, ss_125C_1v60, tt_025C_1v80 from the result cache with OpenBLAS forced to each kernel in turn (`OPENBLAS_CORETYPE`), once as the model files are written and once with the rounding of fitted values taken out. Each kernel's files are compared with those of Haswell (reported core Haswell), number by number, with the command line left out.

| form | kernel | reported core | files identical | numbers differing | largest relative difference |
| --- | --- | --- | --- | --- | --- |
| written | Sandybridge | Sandybridge | 6 of 6 | 0 | 0 |
| written | Nehalem | Nehalem | 6 of 6 | 0 | 0 |
| written | Prescott | Katmai | 6 of 6 | 0 | 0 |
| unrounded | Sandybridge | Sandybridge | 0 of 6 | 3258 | 1.03e-10 |
| unrounded | Nehalem | Nehalem | 0 of 6 | 3479 | 1.03e-10 |
| unrounded | Prescott | Katmai | 0 of 6 | 3258 | 1.03e-10 |

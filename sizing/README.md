# gm/ID tables

`python3 sizing/gmid.py --out sizing/tables` sweeps the kit's devices in ngspice (sky130A
combined library under `$PDK_ROOT`, one thread) and writes one CSV per device and corner:
`DEVICE_CORNER.csv`, corners `tt` (27 C), `slow_cold` (ss, -40 C), `fast_hot` (ff, 85 C).
`--corner NAME` (repeatable) limits the run; `--summary FILE` also writes a text summary.
Tests: `python3 -m pytest tests/test_gmid.py`.

Each table is one device at W = 10 um, body at source, a DC sweep of |V_GS| in 20 mV steps at
fixed |V_DS| (0.6 V for the 1.8 V lvt devices, 0.0 to 1.8 V; 1.2 V for g5v0d10v5, 0.0 to 3.3 V),
at L = 0.5, 1, 2, 4 um (lvt) or 0.5, 1, 2 um (g5v0d10v5). The first line says which command
wrote it. Columns, all magnitudes (pfets are swept with negative gate and drain):

| column | meaning |
|---|---|
| L_um | drawn length |
| vgs_v | \|V_GS\| applied |
| id_a | \|I_D\| at W = 10 um |
| gm_over_id | g_m/I_D, 1/V |
| id_over_w | I_D/W, A/um: scale W by the current you need |
| gm_ro | g_m/g_ds, intrinsic gain at that \|V_DS\| |
| ft_hz | g_m/(2*pi*C_gg) |
| vth_v | BSIM4's V_T at that bias (includes DIBL at the sweep's \|V_DS\|) |

How to size: pick gm/ID for the job (about 8-10 in moderate inversion, 15-20 toward weak), read
ID/W at that row for your L and corner, and W = I_D/(ID/W). Check the same W at the other two
corners, and check the result in the block's own bench: the tables hold one |V_DS| and
V_SB = 0 only.

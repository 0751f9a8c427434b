# A parameter file cut short inside an array, for tests/test_ekv.py.

[meta]
ic_min = 0.05
ic_max = 50.0

[nfet_01v8_lvt]
widths    = [1.0, 2.0, 4.0, 8.0]
lengths   = [0.15, 0.18, 0.25,

# A junction results file cut short inside a table, for tests/test_junction.py.

[meta]
ngspice = "ngspice-45"
v_low   = 0.0
v_high  = 1.3
devices = ["nfet_01v8_lvt"]
corners = ["tt"]

[nfet_01v8_lvt.tt.drain]
area_cj0        = 1.20713
area_pb         = 0.751386
area_m          =

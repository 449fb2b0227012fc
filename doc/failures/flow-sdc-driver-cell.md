# Controller flow: the SDC named an RVT buffer

The LVT-only trial synthesis stopped when OpenROAD read the SDC (`STA-0453 'BUFx2_ASAP7_75t_R' not found`), because the inputs' driving cell was named with the RVT suffix and no RVT Liberty was loaded. The SDC now takes the first `BUFx2_ASAP7_75t_*` cell that the session has loaded, so it serves any VT list.

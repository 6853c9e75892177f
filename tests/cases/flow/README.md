Small report texts with known answers for tests/test_flow_figures.py (written for the tests, in the
shape of the detailed router's log and DRC report and of flow/sta.tcl's line).

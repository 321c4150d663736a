* hand-written for tests/test_bench_netlist.py: comments only, must fail
* nothing else

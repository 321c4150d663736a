* hand-written for tests/test_bench_netlist.py: random text, must fail
the quick brown fox 3.3V jumps
over the lazy dog = =

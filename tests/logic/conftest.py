# the cocotb modules here run inside the simulator under pecrel.logic_bench, never under pytest
collect_ignore_glob = ["test_*.py"]

# logic_bench, attempt 3

With the resized second stage (attempt 4 of sync-timing) and its measured delays and setups in the models (commit
113819f), the bench gave failures = 41, all at slow_hot. Each is a release inside the kit flip-flop's own recovery
window, which the model lets settle up to 60 ps late, against 74 - 55 = 19 ps of margin between held's arrival and
the master's setup. The margin is set by the kit flip-flop's clock-to-output at the slow corners (330 ps at slow_hot,
412 to 448 ps at slow_cold, in a 454.5 ps period), so only a different first stage could close it, and the
architecture fixes that stage as the kit flip-flop on CLKP's rise. The test of the bench's design figure in
tests/test_logic.py stays in as an expected failure.

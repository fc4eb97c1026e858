# logic_bench, attempt 2

The models took the delays that block runs of benches/blocks/tafxc_clk_tb.sp measured on the third-latch design of
tafxc_clk (commit 7218808) at typical, slow_hot and fast_cold, and the dividers' windows from their release sweep
(commit 3c91289). The bench gave failures = 290: 0 at typical and fast_cold, and every release at slow_hot, where
the master needed more than 174 ps of setup and took the release one period late.

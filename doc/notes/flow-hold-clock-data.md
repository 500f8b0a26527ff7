# Hold of a path where the clock is the data

In fast mode `strobe` is the clock itself, gated by a register, so the path from the `clk` port to the `strobe` port carries the clock as data. The stock flow's `repair_timing` reported no hold violation on it with a hold margin of 0.1 ns, both in the flow and in a fast-corner session of its own, while that path's hold slack was 0.058 ns. The margin therefore gives no protection there, and the figure of the `flow` row (0.074 ns at the fast corner in the clean-clone CI run of 3ab3947) is that path's own. An edit of the logic that adds a gate on this path can tip it negative without the flow repairing it.

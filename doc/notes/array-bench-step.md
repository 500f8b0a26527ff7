# Array bench run time

The first array bench took 5 minutes a corner, because a 20 ps output step capped the time step and 18 separate runs each found a failing operating point. A 0.25 ns maximum step and conversions chained in one transient brought it to about 32 s. The same fault was found in the threshold search, whose 50 ps print step gave about 20 s a probe. A 1 ns step gave about 2 s.

# Divider chain bench stopped on the time step

## Failure

The divider chain bench of the model bench, driven at the top band's frequency at vc = 0.45 V, stopped with "timestep too small" at tt (11.0 GHz, node rstb, at 1.07 ns) and at ff (16.1 GHz, node clk, at 0.77 ns). Its maximum step was 3 ps, a twentieth of the clock period at ff.

## Cause

Not found. The failure comes from the BSIM-CMG models, as in the oscillator runs at ff (see the note on the time step at the ff corner), and moves with small changes of the deck. At tt the same deck ran at 2 ps.

## Fix

The divider runs use a 1 ps maximum step, as the oscillator runs do. The four codes then take about 65 s at tt instead of 30 s.

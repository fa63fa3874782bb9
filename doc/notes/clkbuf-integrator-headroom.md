# clkbuf integrator headroom

## Failure

With an nmos_slvt pair and both trim devices slvt, the buffer bench at ss corrected a 60% input at 4 GHz to 51.03% and a 40% input to 48.79% (duty_error_max_pct 1.21 against 1), and the 60% case took 21.5 ns to settle. tt and ff met both rows. A pmos_slvt pair, tried next to free the low end of trim, gave 54.37% for the 60% input at ss, with trim stuck near 0.39 V.

## Cause

A 40% input at 4 GHz needed trim at 0.226 V at ss, where the pair's output device has about 0.1 V between drain and source and leaves saturation, so the integrator's gain fell and the residual error grew with it. The pmos pair moved the problem to the top: its common source sits about 0.5 V at ss, so trim could not rise above about 0.4 V.

## Fix

The nmos pair was kept and the pull-down trim device became nmos_lvt, which moves the whole trim range up by about 50 mV (0.28 to 0.43 V at ss over the four cases), where both the pair and the pmos load stay in saturation. The integrating capacitor went from 2 pF to 1.5 pF to win back settling time. At ss the worst case is now 50.72% and 15.3 ns.

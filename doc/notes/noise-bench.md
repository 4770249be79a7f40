# Noise bench pitfalls

## Failure

Three early versions of the noise bench (`signoff sim signoff/ditcal.toml noise`, extracted core) gave wrong figures without any error.

1. A copy of the deck that ran a noise analysis of the stored gate before the reads held the stored gate at the deck's starting value of 0.9 V instead of its calibrated 0.814 V at tt, so row 0 was read with the wrong gate.
2. At ff_hot and 10 pA the pixel's share was inflated by two equal terms of 158 uV rms each, one from the kit junction and one from the copy junction that returns its dark current.
3. A resistor given `temp=27` to fix the temperature of its noise made 9% too much noise power at 27 C.

## Cause

1. `alterparam ghold = $&gcal` reads the vector gcal from the current plot. After a noise analysis the current plot is the noise plot, which has no gcal, and the parameter kept its old value.
2. The copy junction's shot noise passes through its current-controlled source onto the log node together with its DC current.
3. In ngspice 45 a resistor's `temp` acted as an offset from the circuit temperature (27 C read as 54 C), and a resistance written with `temper` becomes a noiseless behavioural source.

## Fix

1. The deck copies each value into a control variable right after its operating point. The bench also writes the calibrated and the read gate voltages, and its script fails when a held gate is more than 1 mV from its calibrated value or when the calibration left ML's source more than 1 mV from VREF.
2. The dark current now returns through a 0.016 Hz low-pass of noiseless parts, so only the kit junction's own shot noise reaches the log node.
3. The shot-noise resistor is 2kT/(qI) at 27 C with a temperature coefficient of 1/300.15 per kelvin, which keeps its noise current at 2qI at every temperature.

"""Time-step model of the MDLL at the reference rate.

params      the parameter set (from the model bench's block simulations at one corner), read and checked
fit         the measurements that turn the block simulations' waveforms into parameters
plant       the analog parts, one reference slot at a time: ring with injection, quantizer, DAC and filter,
            bias start-up, select counter (SEL window, DIV)
controller  a Python copy of the logic (sequencer, band search, integrator with gear shifting, delta-sigma,
            lock detector, reference watchdog)
loop        the plant and a controller closed, scenarios (cold start, standby and wake, reference loss) and
            the lock figures
"""

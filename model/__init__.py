"""Time-step model of the MDLL at the reference rate.

params      the parameter set (from the model bench's block simulations at one corner), read and checked
fit         the measurements that turn the block simulations' waveforms into parameters
plant       the analog parts in continuous time, one ring edge at a time: ring with injection, quantizer, DAC
            and filter, bias start-up, select counter (SEL window, DIV)
rtl_loop    the logic's RTL (rtl/mdll_ctrl.sv on Icarus, through cocotb) closed around the plant, one case a
            simulation
loop        the model bench's scenarios (cold start, standby and wake) on the RTL, and the lock figures
"""

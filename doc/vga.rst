gimfo_vga
=========

gimfo_vga is not built yet. It will be an NMOS degenerated differential pair with split tail sources and rppd degeneration between the two sources, switched in four settings 6 dB apart by a two-bit code. Each output drives one gimfo_fvf directly. This page holds the rules that the design must follow when it is built, so that the cases already found against the plan are not lost.

Rules
-----

The tails stay on the constant-g_m reference. The common-mode feedback must not trim them, because g_m, and with it every gain step, would then move with the output level. With loads to vdd alone, holding the outputs at vcm fixes the load current at (vdd − v(vcm))/R_L, which falls by about 20 % from the slow, cold corner to the fast, hot one, while constant g_m needs the tail current to rise by 31 % or more. The feedback therefore drives PMOS current sources of its own from vdd into the two outputs, which carry the difference. Their noise, their headroom and their current count in the VGA's noise, span and supply-current budgets.

The common-mode loop needs a testbench of its own, because the differential rows (gain, steps, noise, bandwidth) are blind to it and pass around an unstable equilibrium. A transient testbench steps the common-mode input with both buffers connected, at every locked corner, at 0 °C and 85 °C and at every gain setting. It fails unless both outputs settle at v(vcm) without sustained ringing.

Each output must present 1 kΩ or less to its buffer. The buffer's compensation is sized for a 1 kΩ source, and it peaks by more than 1 dB from 2 kΩ (the buffer's description, section Compensation). The chain testbench drives the buffers from the VGA's own outputs and so holds this rule.

The buffer's vcm lies between 0.16 V and 0.54 V over the corners, well below the level an NMOS pair with loads to vdd can hold at its outputs. The VGA must accept that range, for example with a PMOS input pair, loads to vss and common-mode current sinks of its own.

These cases stand in signoff/pending until the VGA exists.

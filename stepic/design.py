"""Design constants shared by every measurement."""

CLOCK_PERIOD = 40e-9
FRAME_CYCLES = 100
FRAME = FRAME_CYCLES * CLOCK_PERIOD

PACKET_CHARGE = 50e-15
PACKET_CAPACITANCE = 50e-15
# the VG copy's hold capacitor (stepic_vgcopy C3, 10 x 10 um MIM)
HOLD_CAPACITANCE = 200e-15
FEEDBACK_CAPACITANCE = 200e-15

# follower small-signal gain at tt (buffer block bench); 0.835 to 0.839 over the corners
FOLLOWER_GAIN = 0.838
RESIDUE_STEP = FOLLOWER_GAIN * PACKET_CHARGE / FEEDBACK_CAPACITANCE

FULL_SCALE_CURRENT = 1e-6
FULL_SCALE_PACKETS = FULL_SCALE_CURRENT * FRAME / PACKET_CHARGE

# RES is read ahead of each frame boundary, before the comparator's kickback
RESIDUE_ADVANCE = 0.5e-9

# vg_settle band and its read point ahead of the next clock edge
SETTLE_BAND = 5e-3
SETTLE_ADVANCE = 0.5e-9

ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

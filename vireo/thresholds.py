# Inputs swing as MCML outputs do, over the share of VDD that the replica holds
SWING_SHARE = 1 / 3

# Delay and slew thresholds of vireo_mcml, as shares of each pin's own swing. The rise is faster
# than the fall, so the rails of a pair meet near two thirds of their swing, and delays are taken
# there so that both rails of a pair arrive as it crosses. doc/liberty.rst gives the chain runs
# that set the three shares.
DELAY_SHARE = 0.65
SLEW_LOWER = 0.25
SLEW_UPPER = 0.75

# ============================================================================
#  block.sdc    constraints of the routed block
# ============================================================================

# No clock: the block is a chain of CML buffers.
set_load 0.004 [all_outputs]

# kq_band_decoder through the stock OpenROAD flow for ihp-sg13g2
# Paths are relative to the project's root, from which flow/kq_flow.sh runs make.
export DESIGN_NAME     = kq_band_decoder
export DESIGN_NICKNAME = kq_band_decoder
export PLATFORM        = ihp-sg13g2

# The gate netlist of kit cells that make decoder writes from rtl/ and that every whole-circuit
# deck simulates (as build/logic/kq_band_decoder.spice), not a fresh synthesis of the RTL
export VERILOG_FILES = $(KQ_ROOT)/build/logic/kq_band_decoder.v
export SDC_FILE          = $(KQ_SDC)

# A block of 14 outputs from three inputs. The die is set by the stock power grid, whose TopMetal1
# straps need about 60 um of core, not by the cells (about 120 um2).
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.4

# Repair and judge both ends of the kit's Liberty, as the sign-off does
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

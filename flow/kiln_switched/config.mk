export DESIGN_NAME = kiln_switched
export DESIGN_NICKNAME = kiln_switched

include $(dir $(DESIGN_CONFIG))../common.mk

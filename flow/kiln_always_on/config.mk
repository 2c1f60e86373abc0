export DESIGN_NAME = kiln_always_on
export DESIGN_NICKNAME = kiln_always_on

include $(dir $(DESIGN_CONFIG))../common.mk

# Port buffers on this part would leak about 0.45 uA in power-down.
export DONT_BUFFER_PORTS = 1

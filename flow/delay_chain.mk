export DESIGN_NAME = delay_chain
include $(dir $(DESIGN_CONFIG))config.mk

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3

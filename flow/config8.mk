export DESIGN_NAME = sel_register8
export DESIGN_NICKNAME = sel_register8

include $(dir $(DESIGN_CONFIG))common.mk

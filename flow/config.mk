export DESIGN_NAME = sel_register
export DESIGN_NICKNAME = sel_register

include $(dir $(DESIGN_CONFIG))common.mk

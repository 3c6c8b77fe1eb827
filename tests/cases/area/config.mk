export DESIGN_NAME = tintrim_ctrl
export DIE_AREA = 0 0 30.5 20
export CORE_AREA = 1 1 29.5 19

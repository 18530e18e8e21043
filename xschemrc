# Gablo xschem start-up, run as: xschem --rcfile xschemrc

# The kit start-up derives its paths from PDK, so pin it to IHP SG13G2
# in case the shell still points at another kit.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells

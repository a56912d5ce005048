* Corner parameters
.param tox_ratio = {1.0+corner_factor*0.1} + mc_switch*gauss(0,0.025,1)

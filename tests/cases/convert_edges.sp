* INPUTS
* Wake-up code 385, then codes beside the stage-1 thresholds (384 and 640) and
* next to both rails, at their centres VRN + (k + 0.25) LSB.
.param lsb = {0.5/1024}
.param vk0 = {0.3 + 385.25*lsb}
.param vk1 = {0.3 + 1.25*lsb}
.param vk2 = {0.3 + 383.25*lsb}
.param vk3 = {0.3 + 384.25*lsb}
.param vk4 = {0.3 + 511.25*lsb}
.param vk5 = {0.3 + 639.25*lsb}
.param vk6 = {0.3 + 640.25*lsb}
.param vk7 = {0.3 + 1000.25*lsb}
.param vk8 = {0.3 + 1022.25*lsb}


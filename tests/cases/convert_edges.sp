* INPUTS
* Eight DC inputs beside the stage-1 thresholds (384 and 640) and next to
* both rails, at their centres VRN + (k + 0.25) LSB. The first, code 384, is
* also the wake-up sample.
.param lsb = {0.5/1024}
.param vk0 = {0.3 + 384.25*lsb}
.param vk1 = {0.3 + 1.25*lsb}
.param vk2 = {0.3 + 383.25*lsb}
.param vk3 = {0.3 + 511.25*lsb}
.param vk4 = {0.3 + 639.25*lsb}
.param vk5 = {0.3 + 640.25*lsb}
.param vk6 = {0.3 + 1000.25*lsb}
.param vk7 = {0.3 + 1022.25*lsb}


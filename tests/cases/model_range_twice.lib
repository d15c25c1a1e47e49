* Low voltage MOS models
* Valid range for model:                L = (0.13 - 10)um
*                                       W = (0.15 - 10)um
* Valid range for model:                L = (0.13 - 10)um
*                                       W = (0.15 - 10)um

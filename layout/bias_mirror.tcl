# devices of bias_mirror

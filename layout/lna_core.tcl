# devices of lna_core

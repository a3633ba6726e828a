# made-up script of a run that stopped before its report

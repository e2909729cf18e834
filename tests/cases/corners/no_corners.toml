[limits]
quiescent_max_ua = 10

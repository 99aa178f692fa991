# runs and writes no report

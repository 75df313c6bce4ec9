#!/usr/bin/env bash
# test case: an ngspice that ends well but prints a garbled figure
echo "step_mv = 1.2.3"
echo "rfin_mv = 15"
echo "rise_us = 0.1"
echo "fall_us = 0.2"
exit 0

# tb/Makefile: the logic bench (pll_ctrl with the real-number model, Icarus), lint and the d_cosim
# build check. `make -C tb` is the same as `python3 tb/run.py` from the project's root.
.PHONY: all
all:
	python3 run.py

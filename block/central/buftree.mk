# Central block with a delay-optimal clock tree: config.mk with the tree built from isk_buf_4
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# build the clock tree from isk_buf_4 alone
export CTS_BUF_LIST = isk_buf_4

"""catkin-sizer: sizing, netlists and layout of a loop-unrolled SAR ADC."""

__version__ = "0.1.0"

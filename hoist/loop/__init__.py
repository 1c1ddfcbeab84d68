"""Loop model of the ramp converters"""

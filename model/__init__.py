"""tonslope model"""

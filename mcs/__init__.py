"""multicorner-sizer: TSPC standard cells for IHP SG13G2."""

"""wandqs read PHY: lane driver, measurements and channel tools."""

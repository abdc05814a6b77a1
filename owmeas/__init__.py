"""ortus-wake measurements"""

"""netlist"""
